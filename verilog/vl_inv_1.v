// vl_inv_1: written by vigillatch.verilog from vigillatch_tt.lib
// Path delays are the tt table entries at 0.2 ns input slew and 0.02 pF load.
`timescale 1ns/1ps
`celldefine
module vl_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.1691, 0.1298);
  endspecify
endmodule
`endcelldefine
