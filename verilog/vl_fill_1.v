// vl_fill_1: written by vigillatch.verilog from vigillatch_tt_3p30V_25C.lib
`timescale 1ps/1ps
`celldefine
module vl_fill_1 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  specify
  endspecify
endmodule
`endcelldefine
