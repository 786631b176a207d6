// Frame logic of dunlink: the uplink's Manchester encoder and the start-up code search.
`timescale 1ns/1ps

module dunlink_logic (
  input  logic       clk,
  input  logic       reset_b,
  input  logic       send,
  input  logic       data,
  input  logic       search,
  input  logic [3:0] code,
  input  logic       rx_data,
  output logic       line,
  output logic [3:0] code_eff,
  output logic       bit_clock,
  output logic [3:0] code_used,
  output logic       hold
);

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       start;
  logic       idle;
  logic       direct;

  logic       busy;
  logic       divider_tap;
  logic       clock_slow;
  logic       found;
  logic       trial;
  logic [3:0] result;
  logic [3:0] trial_code;

  logic       encoder_send;
  logic       encoder_line;
  logic       encoder_bit_clock;
  logic       encoder_running;
  logic [5:0] interval;
  logic       timing;
  logic       timing_restart;

  logic       clock_enable;
  logic       clock;

  // RESET RELEASE
  // The first stage samples reset_b, which is high whenever the stage is out of reset, in place of
  // a constant. The kit's tie cell holds a node that only its own diode defines, and ngspice stalls
  // on that node while vddl_sw ramps.
  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], reset_b};

  assign reset_n = reset_sync[1];
  assign start   = reset_sync[0] && !reset_sync[1];

  // CLOCK ENABLE
  // The enable changes only while clk is low. send is launched from clk's falling edge, and idle
  // is a falling-edge flip-flop, so the AND gate passes whole clock pulses only. idle stays low
  // for one more edge after the encoder's last bit, which returns the encoder to idle. It resets
  // low, so that the kit's flip-flop with reset holds it without an inverter and keeps its name.
  always_ff @(negedge clock or negedge reset_b)
    if (!reset_b)
      idle <= 1'b0;
    else
      idle <= reset_n && !busy && !encoder_running;

  assign clock_enable = send || !idle;

  // CLOCK GATES
  // Both gates are placed as kit cells, so that the flow's constraints can name them. The divided
  // clock is taken after the divider's register, and reset_n is low only while that register is
  // held at zero.
`ifdef SYNTHESIS
  sg13g2_and2_1 clock_gate (.A(clk), .B(clock_enable), .X(clock));
  sg13g2_and2_1 slow_clock_gate (.A(divider_tap), .B(reset_n), .X(clock_slow));
`else
  assign clock      = clk && clock_enable;
  assign clock_slow = divider_tap && reset_n;
`endif

  // ENCODER
  // The search owns the bank while it runs, so send is ignored then.
  assign encoder_send = send && !busy;

  dunlink_encoder encoder (
    .clock          (clock),
    .reset_n        (reset_n),
    .send           (encoder_send),
    .data           (data),
    .timing         (timing),
    .timing_restart (timing_restart),
    .line           (encoder_line),
    .bit_clock      (encoder_bit_clock),
    .running        (encoder_running),
    .count          (interval)
  );

  // CODE SEARCH
  dunlink_search code_search (
    .clock          (clock),
    .clock_slow     (clock_slow),
    .reset_b        (reset_b),
    .reset_n        (reset_n),
    .start          (start),
    .search         (search),
    .rx_data        (rx_data),
    .interval       (interval),
    .timing         (timing),
    .timing_restart (timing_restart),
    .busy           (busy),
    .divider_tap    (divider_tap),
    .found          (found),
    .result         (result),
    .trial_code     (trial_code),
    .trial          (trial),
    .hold           (hold)
  );

  // DIRECT MODE
  // A latch with reset, so that direct mode needs no clock. Its gate opens only while send and
  // data are both low, so a falling send with data high cannot set it. The latch is placed as
  // the kit cell because synthesis would build it as a plain latch whose gate and data both
  // follow send, and that races when send falls. D is reset_b, high whenever the latch is out of
  // reset, so that no tie cell is needed.
`ifdef SYNTHESIS
  sg13g2_dlhrq_1 direct_latch (.D(reset_b), .GATE(!send && !data), .RESET_B(reset_b && !send), .Q(direct));
`else
  always_latch
    if (!reset_b || send)
      direct <= 1'b0;
    else if (!data)
      direct <= 1'b1;
`endif

  // OUTPUTS
  assign line      = busy ? trial : (send ? encoder_line : direct && data);
  assign bit_clock = encoder_bit_clock;
  assign code_used = (search && found) ? result : code;
  assign code_eff  = (busy && hold) ? trial_code : code_used;

endmodule
