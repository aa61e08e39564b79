# vl_stbit_1, the classical Schmitt-trigger bit

`vl_stbit_1` is the array bit of the library. It holds one bit in two cross-coupled classical Schmitt triggers and is written from a complementary bit-line pair. Q follows BL while WL is high and holds the last value while WL is low. Use it in register files whose columns drive BL and BL_N for every bit of a word, as the kit's latch would be used with a shared data line.

| Pin | Direction | Function |
|---|---|---|
| WL | input | word line, write while high |
| BL | input | data to store |
| BL_N | input | complement of BL, which must always be driven to the opposite level |
| Q | output | stored value, through an output inverter |
| VDD, VSS | supply | 3.3 V and ground on the row's rails |

## Circuit

Each Schmitt trigger has P0 and P1 in series from VDD to its output, N1 and N0 in series from the output to VSS, and the feedback devices N2 (from VDD to the N1-N0 node) and P2 (from VSS to the P0-P1 node), both gated by the output. Gate A drives storage node A from input B, and gate B drives B from A. The inner nodes are XA and XB (between N1 and N0) and YA and YB (between P0 and P1). WL turns on one NMOS access device from BL to A and another from BL_N to B, and the output inverter drives Q from B, so Q equals A.

The write is ratioed: the access device that pulls its node low must overcome the series PMOS of that gate. NMOS-only access writes at every corner of the specification, because the node that falls is always pulled by an NMOS, and the schematic benches found the slowest write at ss (0.219 ns, run of 2026-12-22 16:16). `doc/stbit_sizing.md` gives the sizing runs.

The setup, hold and least WL pulse in the Liberty hold for bit lines driven by ideal sources. A column driver's pull-down sits in series with the access device during a write, so behind a driver as weak as `vl_inv_1` a falling BL needs more setup, and a rising BL a later hold, than the Liberty gives. Leave margin on such paths, or time them by simulation with their driver.

| Device | W (um) | L (um) |
|---|---|---|
| N0, N1, access, output NMOS | 0.99 | 0.45 |
| N2 | 0.99 | 0.45 |
| P0, P1, output PMOS | 1.99 | 0.45 |
| P2 | 1.99 | 0.45 |

## Layout

The cell is 26 sites (12.48 by 7.56 um). Every NMOS sits inside one contacted p+ ring on VSS and every PMOS inside one contacted n+ ring on VDD, so the bit ties its own wells and needs no tap of its own. Poly never crosses a ring. Gates are contacted inside the rings, above or below their Activ, and gates of one net are joined on poly bars in those bands.

The two halves of the bit stand side by side. Gate A, its feedback devices and the output inverter are on the left, gate B on the right, and the two access devices meet in the middle with BL and BL_N between them. A and B therefore lie 2.80 um apart, which is the bit's node spacing. The right half stands 0.32 um further from the middle than the rules alone need, so that BL_N holds Via1 pads on two Metal2 tracks. Every wire inside the cell is Metal1 or poly, and Metal2 is left to the router. A and B cross each other twice in the empty PMOS area above the access devices, each crossing through a poly jumper, and they reach the far half's input gates through two feedthroughs between the bit lines. The feedback drains of N2 and P2 are tied to the n+ and p+ rings, which carry little current.

Metal1 text labels name the storage nodes A, B, XA, XB, YA and YB in the top cell, so that the guard checker and the benches can find them.

The figures below come from the `.ci/run` of commit f4f3fb0 on a clean clone, except the least WL pulse, which comes from that of commit cc05e3b.

| Figure | Value | Source |
|---|---|---|
| Area | 94.35 um2 | signoff's `lvs` figure `vl_stbit_1.area_um2` |
| Node spacing (G3) | 2.80 um, A to B | guard checker, `node_spacing_stbit` |
| Guard rings (G1, G2) | pass | guard checker |
| Least WL pulse at tt | 0.155 ns at 0.02 ns WL slew | Liberty, against 0.161 ns from the schematic sizing bench with 0.05 ns edges |

## Pins and routing

Every signal pin is on Metal1 and is crossed by two Metal2 tracks at the site centres, on each of which a Via1 pad fits inside the pin (`doc/row.md`, Pin access).

| Pin | Place | Tracks |
|---|---|---|
| WL | a bar between the rings at the top of the word-line wire, which runs down to the left access gate | 5.52 and 6.00 |
| BL | over its contact column and the left access gate | 5.52 and 6.00, below WL |
| BL_N | over its contact column and the right access gate | 7.44 and 7.92 |
| Q | between the rings at the left side, and on the drain column of the output NMOS | 0.24 and 2.64 |

The LEF gives each pin its whole net on Metal1 and every other Metal1 shape as an obstruction.

## Storage

The storage bench (`doc/storage.md`) measures the extracted bit with 200 mismatch samples at each of the five corners. The strike bench (`doc/strike.md`) strikes every labelled net from both states. Its critical charge is 111.4 fC at ss and 116.5 fC at fs, the two hot corners with the low supply, and 145.6 to 187.4 fC at the others, so the extracted bit meets the limit of 100 fC everywhere. A struck down while it holds 1 sets the figure at every corner, as it did on the schematic (`doc/stbit_sizing.md`), which put it at 106 fC at ss.
