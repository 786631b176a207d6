// Small design with the frame logic's ports, for the gate netlist generator's tests.
module dunlink_logic (input clk, reset_b, send, data, search, input [3:0] code, input rx_data,
                      output line, output [3:0] code_eff, output bit_clock, output [3:0] code_used, output hold);

  logic [3:0] used;
  logic held, open;

  // REGISTERS
  always_ff @(posedge clk or negedge reset_b)
    if (!reset_b) used <= 4'd0;
    else if (search) used <= code;

  always_ff @(posedge clk or negedge reset_b)
    if (!reset_b) held <= 1'b1;
    else held <= rx_data;

  always_latch
    if (send) open = data;

  // OUTPUTS
  assign line = data;
  assign code_eff = 4'b0101;
  assign bit_clock = open;
  assign code_used = used;
  assign hold = held;

endmodule
