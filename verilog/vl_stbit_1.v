// vl_stbit_1: written by vigillatch.verilog from vigillatch_tt.lib
// Path delays are the tt table entries at 0.2 ns input slew and 0.02 pF load.
// Setup and hold are the larger of the rise and fall tt constraints at 0.2 ns data slew and 0.2 ns WL slew.
// The least pulse width is the tt table entry at 0.2 ns slew.
`timescale 1ns/1ps
`celldefine
module vl_stbit_1 (WL, BL, BL_N, Q);
  input WL;
  input BL;
  input BL_N;
  output Q;
  reg IQ;
  always @*
    if (WL) IQ = BL;
  assign Q = IQ;
  specify
    $width(posedge WL, 0.2790);
    (posedge WL => (Q +: BL)) = (0.3242, 0.4112);
    (BL => Q) = (0.3246, 0.3980);
    $setuphold(negedge WL, BL, 0.2822, -0.2522);
  endspecify
endmodule
`endcelldefine
