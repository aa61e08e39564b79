<!-- rf4x4_timing: written by vigillatch.blocktiming from OpenSTA runs of blocks/rf4x4/sta.tcl on the routed rf4x4 and its SPEF -->
# rf4x4 write timing

The routed rf4x4 block is timed with OpenSTA at tt, ss and ff. The netlist is the one that the flow writes after detailed routing, and its parasitics are extracted by OpenROAD with the OpenRCX rules of the ORFS IHP SG13G2 platform. Those rules hold one process corner, so the one SPEF serves all three corners.

## Write timing

`blocks/rf4x4/rf4x4.sdc` states the timing of a configuration write. Each enable (WE[0], WE[1], WL[0] and WL[1]) is a clock of its own, and a write asserts one of them. The latches close on the falling enable, so setup and hold are both checked there.

| Figure | Value |
|---|---|
| Enable period | 100.0 ns |
| Enable high | 2.0 ns |
| D valid before the falling enable | 3.0 ns |
| D held after the falling enable | 1.0 ns |

The SDC also sets the transition of every input and the load of every Q.

## Results

Setup slack is the time by which D precedes the falling enable less the setup time, and hold slack the time by which it stays after the falling enable less the hold time. Each row gives the worst pin of the enable, over every `vl_welatch_1` D pin and every `vl_stbit_1` BL and BL_N pin, which D reaches through the `vl_inv_1` column drivers.

| Corner | Enable | Setup slack (ns) | Setup endpoint (D edge) | Hold slack (ns) | Hold endpoint (D edge) |
|---|---|---|---|---|---|
| tt | WE[0] | 2.590 | word0_bit2/D (fall) | 1.202 | word0_bit0/D (fall) |
| tt | WE[1] | 2.587 | word1_bit3/D (fall) | 1.203 | word1_bit1/D (fall) |
| tt | WL[0] | 2.607 | word2_bit2/BL (fall) | 1.308 | word2_bit0/BL_N (fall) |
| tt | WL[1] | 2.608 | word3_bit2/BL (fall) | 1.308 | word3_bit0/BL_N (fall) |
| ss | WE[0] | 2.363 | word0_bit2/D (fall) | 1.288 | word0_bit0/D (fall) |
| ss | WE[1] | 2.361 | word1_bit3/D (fall) | 1.289 | word1_bit1/D (fall) |
| ss | WL[0] | 2.479 | word2_bit2/BL (rise) | 1.400 | word2_bit0/BL_N (fall) |
| ss | WL[1] | 2.479 | word3_bit2/BL (rise) | 1.400 | word3_bit0/BL_N (fall) |
| ff | WE[0] | 2.700 | word0_bit2/D (fall) | 1.149 | word0_bit0/D (fall) |
| ff | WE[1] | 2.698 | word1_bit3/D (fall) | 1.150 | word1_bit1/D (fall) |
| ff | WL[0] | 2.674 | word2_bit2/BL (fall) | 1.257 | word2_bit0/BL_N (fall) |
| ff | WL[1] | 2.674 | word3_bit2/BL (fall) | 1.257 | word3_bit0/BL_N (fall) |

The least pulse width of each enable is checked at every latch that it drives.

| Corner | Enable | Pin | Required (ns) | Actual (ns) | Slack (ns) |
|---|---|---|---|---|---|
| tt | WE[0] | word0_bit0/WE | 0.379 | 2.000 | 1.621 |
| tt | WE[1] | word1_bit0/WE | 0.379 | 2.000 | 1.621 |
| tt | WL[0] | word2_bit2/WL | 0.281 | 2.000 | 1.719 |
| tt | WL[1] | word3_bit2/WL | 0.281 | 2.000 | 1.719 |
| ss | WE[0] | word0_bit0/WE | 0.605 | 2.000 | 1.395 |
| ss | WE[1] | word1_bit0/WE | 0.605 | 2.000 | 1.395 |
| ss | WL[0] | word2_bit2/WL | 0.351 | 2.000 | 1.649 |
| ss | WL[1] | word3_bit2/WL | 0.351 | 2.000 | 1.649 |
| ff | WE[0] | word0_bit2/WE | 0.268 | 2.000 | 1.732 |
| ff | WE[1] | word1_bit3/WE | 0.268 | 2.000 | 1.732 |
| ff | WL[0] | word2_bit2/WL | 0.238 | 2.000 | 1.762 |
| ff | WL[1] | word3_bit2/WL | 0.237 | 2.000 | 1.763 |

## Failing paths

No path fails at any corner.

## Warnings

Every D, BL and BL_N pin is constrained. The outputs carry no timing, because a configuration bit is read only after its write, so Q and the supply ports are the unconstrained endpoints. OpenSTA gives these warnings:

- tt: Warning: There are 18 unconstrained endpoints.
- tt: unconstrained endpoints Q[0], Q[10], Q[11], Q[12], Q[13], Q[14], Q[15], Q[1], Q[2], Q[3], Q[4], Q[5], Q[6], Q[7], Q[8], Q[9], VDD, VSS
- ss: Warning: There are 18 unconstrained endpoints.
- ss: unconstrained endpoints Q[0], Q[10], Q[11], Q[12], Q[13], Q[14], Q[15], Q[1], Q[2], Q[3], Q[4], Q[5], Q[6], Q[7], Q[8], Q[9], VDD, VSS
- ff: Warning: There are 18 unconstrained endpoints.
- ff: unconstrained endpoints Q[0], Q[10], Q[11], Q[12], Q[13], Q[14], Q[15], Q[1], Q[2], Q[3], Q[4], Q[5], Q[6], Q[7], Q[8], Q[9], VDD, VSS

## Notes

OpenSTA reports a latch's setup slack to the opening (rising) edge of its enable and lets data borrow time up to the falling edge less setup. The slack against the falling edge is that slack plus the borrow that is still left (max time borrow less actual time borrow). Both D edges are reported for every pin, because OpenSTA picks a latch path without regard to the setup time of its edge. `tests/test_block_timing.py` checks the tt setup slack of word0_bit0/D by hand from the Liberty setup table.

Run `make block` to rebuild the block and this report, and read `build/rf4x4/sta_tt.txt` (and ss, ff) for the full paths.
