// vl_stbit_1: written by vigillatch.verilog from vigillatch_tt_3p30V_25C.lib
// Path delays in ps are the tt table entries at 0.2 ns input slew and 0.02 pF load.
// Setup and hold of each data edge are its tt rise or fall constraint at 0.2 ns data slew and 0.2 ns WL slew.
// The least pulse width is the tt table entry at 0.2 ns slew.
`timescale 1ps/1ps
`celldefine
module vl_stbit_1 (WL, BL, BL_N, Q
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  input WL;
  input BL;
  input BL_N;
  output Q;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  reg IQ;
  always @*
    if (WL) IQ = BL;
  assign Q = IQ;
`ifndef YOSYS
  // Icarus 13 ignores timing checks, so these lines make IQ unknown after a short WL pulse or late data
  reg notifier;
  realtime opened, settled;
  always @(notifier) IQ = 1'bx;
  always @(posedge WL) opened = $realtime;
  always @(posedge BL) settled = $realtime + 282;
  always @(negedge BL) settled = $realtime + 262;
  always @(posedge BL_N) settled = $realtime + 262;
  always @(negedge BL_N) settled = $realtime + 282;
  always @(negedge WL)
    if ($realtime - opened < 280 || $realtime < settled) IQ = 1'bx;
`endif
  specify
    (posedge WL => (Q +: BL)) = (326, 412);
    (BL => Q) = (325, 399);
`ifndef YOSYS
    // Yosys 0.69 rejects $width and the notifier argument of $setuphold
    $setuphold(negedge WL, posedge BL, 282, -258, notifier);
    $setuphold(negedge WL, negedge BL, 262, -252, notifier);
    $setuphold(negedge WL, posedge BL_N, 262, -252, notifier);
    $setuphold(negedge WL, negedge BL_N, 282, -258, notifier);
    $width(posedge WL, 280, 0, notifier);
`endif
  endspecify
endmodule
`endcelldefine
