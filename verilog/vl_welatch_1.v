// vl_welatch_1: written by vigillatch.verilog from vigillatch_tt_3p30V_25C.lib
// Path delays in ps are the tt table entries at 0.2 ns input slew and 0.02 pF load.
// Setup and hold of each data edge are its tt rise or fall constraint at 0.2 ns data slew and 0.2 ns WE slew.
// The least pulse width is the tt table entry at 0.2 ns slew.
`timescale 1ps/1ps
`celldefine
module vl_welatch_1 (D, WE, Q
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  input D;
  input WE;
  output Q;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  reg IQ;
  always @*
    if (WE) IQ = D;
  assign Q = IQ;
`ifndef YOSYS
  // Icarus 13 ignores timing checks, so these lines make IQ unknown after a short WE pulse or late data
  reg notifier;
  realtime opened, settled;
  always @(notifier) IQ = 1'bx;
  always @(posedge WE) opened = $realtime;
  always @(posedge D) settled = $realtime + 390;
  always @(negedge D) settled = $realtime + 411;
  always @(negedge WE)
    if ($realtime - opened < 379 || $realtime < settled) IQ = 1'bx;
`endif
  specify
    (posedge WE => (Q +: D)) = (314, 332);
    (D => Q) = (334, 363);
`ifndef YOSYS
    // Yosys 0.69 rejects $width and the notifier argument of $setuphold
    $setuphold(negedge WE, posedge D, 390, -228, notifier);
    $setuphold(negedge WE, negedge D, 411, -203, notifier);
    $width(posedge WE, 379, 0, notifier);
`endif
  endspecify
endmodule
`endcelldefine
