// vl_fill_2: written by vigillatch.verilog from vigillatch_tt.lib
`timescale 1ns/1ps
`celldefine
module vl_fill_2 ();
  specify
  endspecify
endmodule
`endcelldefine
