// vl_inv_1: written by vigillatch.verilog from vigillatch_tt_3p30V_25C.lib
// Path delays in ps are the tt table entries at 0.2 ns input slew and 0.02 pF load.
`timescale 1ps/1ps
`celldefine
module vl_inv_1 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (170, 130);
  endspecify
endmodule
`endcelldefine
