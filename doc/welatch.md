# vl_welatch_1, the write-enabled bit

`vl_welatch_1` is the self-contained bit of the library, a drop-in for the kit's `sg13g2_dlhq_1` with WE in place of GATE. It holds one bit in the same pair of cross-coupled classical Schmitt triggers as `vl_stbit_1`, and makes its own WE_N and D_N. Q follows D while WE is high and holds the last value while WE is low. Use it where a bit is written from a single data line, such as a trim or mask register whose words each have their own enable.

| Pin | Direction | Function |
|---|---|---|
| D | input | data to store |
| WE | input | write enable, transparent while high |
| Q | output | stored value, through an output inverter |
| VDD, VSS | supply | 3.3 V and ground on the row's rails |

## Circuit

Gate A drives storage node A from input B, and gate B drives its output FB from input A. Each gate is the classical Schmitt trigger of `vl_stbit_1`, with the inner nodes XA and XB between N1 and N0 and YA and YB between P0 and P1. A feedback transmission gate (MNFB with gate WE_N, MPFB with gate WE) closes the loop from FB to B while WE is low. A write transmission gate (MNWR with gate WE, MPWR with gate WE_N) drives D_N onto B while WE is high, and the feedback gate is open then, so the write is ratioless and does not depend on the strength of the Schmitt triggers. An inverter makes D_N from D, another makes WE_N from WE, and the output inverter drives Q from B, so Q equals A and follows D.

FB holds B's level while the bit holds, so the guard checker counts it with B's half (`HALVES` in `vigillatch/cells/welatch_1.py`).

| Device | W (um) | L (um) |
|---|---|---|
| N0, N1, N2 of each gate, transmission-gate NMOS, inverter NMOS | 0.99 | 0.45 |
| P0, P1, P2 of each gate, transmission-gate PMOS, inverter PMOS | 1.99 | 0.45 |

The layout needed no width change.

## Layout

The cell is 30 sites (14.40 by 7.56 um) in the guarded frame of `vl_stbit_1`. Every NMOS sits inside one contacted p+ ring on VSS and every PMOS inside one contacted n+ ring on VDD, so the bit ties its own wells and needs no tap of its own. Poly never crosses a ring, and gates are contacted inside the rings. The shared parts of the frame (band heights, rings, poly jumpers) are in `vigillatch/layout/frame.py`.

From left to right, the strips are:

| Place | NMOS strip | PMOS strip |
|---|---|---|
| gate A's feedback devices | VDD, N2A, XA | VSS, P2A, YA |
| output inverter and gate A | Q, NQ, VSS, N0A, XA, N1A, A | Q, PQ, VDD, P0A, YA, P1A, A |
| feedthroughs of B and A | none | none |
| gate B's feedback devices | VDD, N2B, XB | VSS, P2B, YB |
| gate B, both transmission gates, D inverter | VSS, N0B, XB, N1B, FB, MNFB, B, MNWR, D_N, MND, VSS | VDD, P0B, YB, P1B, FB, MPFB, B, MPWR, D_N, MPD, VDD |
| WE inverter | WE_N, MNE, VSS | WE_N, MPE, VDD |

The halves of the bit are separated by the two feedthroughs and by gate B's feedback strips, whose VDD and VSS columns face A. The D inverter shares its drains with the write gate, so D_N needs only one wire between the rows.

The transmission gates take WE and WE_N in opposite order in the two rows (WE_N then WE over the NMOS, WE then WE_N over the PMOS), so the gate nets must cross each other and B. The cell routes them as follows:

- WE_N runs under the NMOS and over the PMOS, from the WE inverter to MNFB's gate (contacted under the NMOS) and to MPWR's gate (contacted over the PMOS). The D inverter's sources are tied to the rings rather than the rails, so that these two wires pass under and over them.
- WE runs on a poly lane between the rings, from the WE gate to MNWR's gate (contacted over the NMOS) and MPFB's gate (contacted under the PMOS). Metal1 that joins B, D_N and D across the middle passes over that lane.
- B leaves its PMOS column leftwards inside the PMOS row, at 5.64 um. The columns that it passes (FB, YB, gate B's VDD, and the VSS and YB columns of P2B) are contacted only below or above that height. It crosses A's feedthrough through a poly jumper and reaches gate A's input bars under the NMOS and over the PMOS through its own feedthrough.
- A crosses B's feedthrough through a poly jumper at 4.90 um and reaches gate B's input bars through its own feedthrough. Those bars run under gate B's VSS and VDD drops to a contact beside them, because the drops cross the wiring band.

The output inverter loops round gate A's feedback strip as in `vl_stbit_1`. The drains of N2 and P2 are tied to the n+ and p+ rings, as in `vl_stbit_1`.

Metal1 text labels name A, B, XA, XB, YA, YB, FB, WE_N and D_N in the top cell, so that the guard checker and the benches can find them.

The figures below come from `signoff run signoff/vigillatch.toml --only drc,abutment,lvs,pex,lef,original -j 2`, `python -m vigillatch.guard` and `signoff sim signoff/vigillatch.toml guard`, all run on commit 623e52b.

| Figure | Value | Source |
|---|---|---|
| Size | 30 sites, 14.40 by 7.56 um | signoff's `lef` item `vl_welatch_1/size` |
| Area | 108.86 um2 (30 times 0.48 times 7.56 is 108.864) | signoff's `lvs` figure `vl_welatch_1.area_um2` |
| Area against `sg13g2_dlhq_1` | 3.53 (30.84 um2 in the kit's LEF) | goal `welatch_area_vs_kit` |
| Node spacing (G3) | 2.200 um, A to XB (A's drains to the far edge of N2B's gate, as placed) | guard checker, `node_spacing_welatch` (limit 2.0 um) |
| Guard rings (G1, G2) | pass | guard checker |
| DRC, abutment, LVS, PEX, LEF, original | pass, 22 devices and 5 ports matched | signoff |
| Wiring capacitance | 22.23 fF | signoff's `pex` figure `vl_welatch_1.wiring_fF` |

In the skewed configuration the bit fails NW.e1 alone, as `vl_stbit_1` does, because kind analog checks it without the taps that give it its neighbours' NWell. `signoff/pending` lists that row, and the main configuration's `drc`, which places taps beside it, passes.

## Pins and routing

Every signal pin is on Metal1 and holds Via1 pads on two Metal2 tracks of its own, and no wire inside the cell uses Metal2. Pins and other Metal1 keep `SIDE_KEEPOUT` from the sides.

| Pin | Place | Via1 pads |
|---|---|---|
| D | between the rings, on the D inverter's gate wire, between the D_N and WE_N wires | 2, on tracks 11.76 and 12.24 |
| WE | between the rings, from the WE inverter's gate wire over the right ring side | 2, on tracks 13.20 and 13.68 |
| Q | in the PMOS row at the left side, on the output loop | 4, on tracks 0.24 and 0.72 |

The ring offset is chosen so that the D pin, the only pin whose span is bounded on both sides, holds two tracks.

## Storage and timing

The storage bench holds the bit with WE low and D opposing A, so that D_N reaches B through the closed write gate from the wrong side. Its loop is A and B, and a release also forces XA, YA, XB, YB and FB (`doc/storage.md`). The write bench writes 1 and then 0 with a 5 ns WE pulse and times each write from the 50% point of WE until A has moved a quarter of VDD from its old rail (`doc/write.md`). The figures below come from the clean-clone `.ci/run` of commit d7851c0, with 200 mismatch samples at each corner where a row names samples.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| Hold SNM, least lobe over the samples | at least 0.45 VDD | 0.604 | 0.610 | 0.592 | 0.603 | 0.599 |
| Power-up and both releases | every sample | 200 of 200 | 200 of 200 | 200 of 200 | 200 of 200 | 200 of 200 |
| Retention at 0.20 V, smaller lobe | every sample holds | 60.0 to 83.0 mV | | | | |
| Retention supply, nominal devices | at most 0.20 V | 0.109 V | 0.181 V | 0.072 V | | |
| Write time, worst sample | at most 1 ns | | 0.648 ns | 0.295 ns | 0.335 ns | |
| Node spacing (G3) | at least 2.0 um | 2.20 um, A to XB | | | | |
| Critical charge, nominal devices (commit 92f8f8f) | at least 100 fC | 146.7 fC | 112.3 fC | 191.6 fC | 181.9 fC | 117.4 fC |

The write of 0 took longer than the write of 1 in each of six samples run one at a time outside signoff (three at ss and three at ff). At nominal ss the extracted bit keeps its old value with a WE pulse of 0.9 times each write time and takes the new one at 1.1 times (tests/test_write_second.py). The strike bench puts the critical charge at 146.7 fC at tt, 112.3 fC at ss, 191.6 fC at ff, 181.9 fC at sf and 117.4 fC at fs, in the same `.ci/run` of commit 92f8f8f as `doc/strike.md`. A struck down while it holds 1 sets it at every corner. WE_N, D_N and the inner nodes upset the bit only with their net driven more than 0.8 V outside the rails.

The latch's timing is in the committed Liberty. `doc/characterisation.md` describes how it is measured, and `doc/kit_comparison.md` sets it beside `sg13g2_dlhq_1`.
