// vl_welatch_1: written by vigillatch.verilog from vigillatch_tt.lib
// Path delays are the tt table entries at 0.2 ns input slew and 0.02 pF load.
// Setup and hold are the larger of the rise and fall tt constraints at 0.2 ns data slew and 0.2 ns WE slew.
// The least pulse width is the tt table entry at 0.2 ns slew.
`timescale 1ns/1ps
`celldefine
module vl_welatch_1 (D, WE, Q);
  input D;
  input WE;
  output Q;
  reg IQ;
  always @*
    if (WE) IQ = D;
  assign Q = IQ;
  specify
    $width(posedge WE, 0.3788);
    (posedge WE => (Q +: D)) = (0.3136, 0.3316);
    (D => Q) = (0.3341, 0.3627);
    $setuphold(negedge WE, D, 0.4112, -0.2027);
  endspecify
endmodule
`endcelldefine
