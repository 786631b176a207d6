// Manchester encoder of the uplink bits, one bit every 54 clock periods.
`timescale 1ns/1ps

module dunlink_encoder (
  input  logic clock,
  input  logic reset_n,
  input  logic send,
  input  logic data,
  input  logic timing,              // the search borrows the counter
  input  logic timing_restart,
  output logic line,
  output logic bit_clock,
  output logic running,
  output logic [5:0] count
);

  localparam logic [5:0] HALF_BIT = 6'd27;
  localparam logic [5:0] BIT = 2 * HALF_BIT;

  logic       first_half;
  logic       level;                // line level of the half-bit under way

  assign running = first_half || count != 0;

  // BIT TIMING
  // A 1 is sent low then high, a 0 high then low, so every bit turns over at its middle. While
  // the search runs the encoder is idle, and the counter times the preamble's edges, saturating
  // at 63 periods.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      count      <= '0;
      first_half <= 1'b0;
      level      <= 1'b0;
    end else if (timing) begin
      first_half <= 1'b0;
      level      <= 1'b0;
      if (timing_restart)
        count <= 6'd1;
      else if (count != '1)
        count <= count + 1'b1;
    end else if (!send) begin
      count      <= '0;
      first_half <= 1'b0;
      level      <= 1'b0;
    end else if (!running || count == BIT - 1) begin
      count      <= '0;
      first_half <= 1'b1;
      level      <= !data;
    end else begin
      count <= count + 1'b1;
      if (count == HALF_BIT - 1) begin
        first_half <= 1'b0;
        level      <= !level;
      end
    end

  // OUTPUTS
  // send gates both outputs directly, so a falling send ends the bit at once.
  assign line      = send && level;
  assign bit_clock = send && first_half;

endmodule
