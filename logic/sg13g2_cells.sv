// Port views of the kit cells that the frame logic places by hand, for synthesis only.
`timescale 1ns/1ps

`ifdef SYNTHESIS

(* blackbox *)
module sg13g2_and2_1 (
  output X,
  input  A,
  input  B
);
endmodule

(* blackbox *)
module sg13g2_dlhrq_1 (
  output Q,
  input  D,
  input  GATE,
  input  RESET_B
);
endmodule

`endif
