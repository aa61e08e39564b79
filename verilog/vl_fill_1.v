// vl_fill_1: written by vigillatch.verilog from vigillatch_tt.lib
`timescale 1ns/1ps
`celldefine
module vl_fill_1 ();
  specify
  endspecify
endmodule
`endcelldefine
