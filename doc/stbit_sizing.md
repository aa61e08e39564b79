# Sizing the Schmitt-trigger bit

`vl_stbit_1` holds its bit in two cross-coupled classical Schmitt triggers built from `sg13_hv_nmos` and `sg13_hv_pmos` with L = 0.45 um. This page gives the widths that the schematic benches in `benches/sizing/stbit_sizing.py` recommend, and the figures behind them at the five corners of the specification.

Within the row limits (NMOS up to 0.99 um, PMOS up to 1.995 um) the bit that `stbit_1` draws is 26 sites wide for every candidate below, from all widths at 0.3 um to all at the limit, because its width is set by its columns of gates and contacts. Narrow devices therefore save no area. The critical charge is what sets the widths. Hold SNM and write time meet their limits by a wide margin even with every device at 0.3 um, but the critical charge then falls to 21 fC.

## Recommended widths

| Key | Width (um) | Device |
|---|---|---|
| `n0` | 0.99 | lower series NMOS |
| `n1` | 0.99 | upper series NMOS, drain on the storage node |
| `n2` | 0.99 | NMOS feedback from VDD to XA or XB |
| `p0` | 1.99 | upper series PMOS |
| `p1` | 1.99 | lower series PMOS, drain on the storage node |
| `p2` | 1.99 | PMOS feedback from VSS to YA or YB |
| `access` | 0.99 | NMOS from BL or BL_N to the storage node |
| `out_n`, `out_p` | 0.99, 1.99 | output inverter, unchanged |

Against the first widths, only `n2` (0.5 to 0.99) and `p2` (1.0 to 1.99) changed, and `SIZES` in `vigillatch/cells/stbit_1.py` now holds the recommended widths. The wider feedback devices widen the hysteresis of each gate. That raises the hold SNM by 0.07 to 0.09 VDD and the critical charge by 3 to 6 fC, and it slows the write by at most 7 ps. The series, access and output widths stay at the limit of their strips, as `stbit_1.describe` requires them equal.

## Results at the five corners

All figures on this page come from the run `stbit_sizing.py`, run of 2026-12-22 16:16.

| Corner | VDD (V) | Temperature (C) | Hold SNM / VDD | Write time (ns) | Critical charge (fC) |
|---|---|---|---|---|---|
| tt | 3.3 | 25 | 0.611 | 0.161 | 141 |
| ss | 3.0 | 125 | 0.616 | 0.219 | 106 |
| ff | 3.6 | -40 | 0.599 | 0.135 | 184 |
| sf | 3.6 | -40 | 0.609 | 0.161 | 174 |
| fs | 3.0 | 125 | 0.607 | 0.188 | 112 |

The limits are a hold SNM of at least 0.45 VDD, a write time below 1 ns and a critical charge of at least 100 fC. The write is slowest at the hot corners with the low supply (ss, then fs). At sf the cold, high supply outweighs the slow NMOS, so sf writes as fast as tt.

### Mismatch

The mismatch samples use the kit's `mos_<corner>_mismatch` sections with fixed seeds, starting at seed 1.

| Figure | Corner | Samples | Nominal | Mean | Sigma | Worst |
|---|---|---|---|---|---|---|
| Hold SNM / VDD | ff, the smallest nominal SNM | 200 | 0.599 | 0.597 | 0.002 | 0.592 |
| Write time (ns) | ff | 50 | 0.135 | 0.134 | 0.001 | 0.137 |
| Write time (ns) | sf | 50 | 0.161 | 0.160 | 0.002 | 0.164 |

### Critical charge by node

| Struck node | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| A high | 141 | 106 | 184 | 174 | 112 |
| A low | 179 | 133 | 228 | 205 | 145 |
| B high | 162 | 125 | 208 | 198 | 131 |
| B low | 206 | 157 | 258 | 234 | 169 |

The weakest case is charge leaving A while A is high, which only the series PMOS `p0` and `p1` restore. Node B carries the gates of the output inverter, so it withstands 20 to 30 fC more than A in the same state.

## Candidates

Each candidate except `p1_fingers` keeps the strip widths that `stbit_1` draws (`n0`, `n1`, `access` and `out_n` equal, and `p0`, `p1` and `out_p` equal). The sites column is the width of the bit that `stbit_1` builds from the widths.

| Candidate | n0 | n1 | n2 | access | p0 | p1 | p2 | Summed width (um) | Sites |
|---|---|---|---|---|---|---|---|---|---|
| `minimum` | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 4.2 | 26 |
| `narrow` | 0.5 | 0.5 | 0.5 | 0.5 | 1.0 | 1.0 | 0.5 | 9.0 | 26 |
| `start` (first widths) | 0.99 | 0.99 | 0.5 | 0.99 | 1.99 | 1.99 | 1.0 | 16.9 | 26 |
| `feedback_n` | 0.99 | 0.99 | 0.99 | 0.99 | 1.99 | 1.99 | 1.0 | 17.9 | 26 |
| `feedback_both` (recommended) | 0.99 | 0.99 | 0.99 | 0.99 | 1.99 | 1.99 | 1.99 | 19.9 | 26 |
| `p1_fingers` | 0.99 | 0.99 | 0.99 | 0.99 | 1.99 | 3.98 in two fingers | 1.99 | 23.8 | not drawn |

Hold SNM over VDD:

| Candidate | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `minimum` | 0.609 | 0.614 | 0.597 | 0.609 | 0.601 |
| `narrow` | 0.584 | 0.583 | 0.576 | 0.583 | 0.578 |
| `start` | 0.530 | 0.545 | 0.510 | 0.521 | 0.534 |
| `feedback_n` | 0.584 | 0.583 | 0.576 | 0.583 | 0.578 |
| `feedback_both` | 0.611 | 0.616 | 0.599 | 0.609 | 0.607 |
| `p1_fingers` | 0.609 | 0.613 | 0.599 | 0.607 | 0.605 |

Write time in ns, the slower of the two data values:

| Candidate | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `minimum` | 0.113 | 0.154 | 0.091 | 0.110 | 0.130 |
| `narrow` | 0.161 | 0.219 | 0.132 | 0.159 | 0.185 |
| `start` | 0.159 | 0.212 | 0.130 | 0.156 | 0.183 |
| `feedback_n` | 0.159 | 0.214 | 0.132 | 0.156 | 0.183 |
| `feedback_both` | 0.161 | 0.219 | 0.135 | 0.161 | 0.188 |
| `p1_fingers` | 0.210 | 0.284 | 0.176 | 0.212 | 0.241 |

Critical charge in fC, the weakest node and state:

| Candidate | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `minimum` | 28 | 21 | 37 | 36 | 22 |
| `narrow` | 71 | 54 | 94 | 89 | 57 |
| `start` | 136 | 103 | 178 | 169 | 108 |
| `feedback_n` | 138 | 104 | 180 | 171 | 110 |
| `feedback_both` | 141 | 106 | 184 | 174 | 112 |
| `p1_fingers` | 197 | 148 | 258 | 234 | 155 |

The hold SNM depends mainly on the ratios of the feedback devices to the series devices, not on the widths themselves. `narrow` and `feedback_n` have the same ratios and the same SNM.

## How the figures are measured

Every deck calls the kit's model sections (`.lib cornerMOShv.lib mos_tt` and so on) and builds the bit from `stbit_1.circuit()`, with A and B brought out as pins so that a bench can force or strike them. The supply and temperature of sf and fs are those of ff and ss in `signoff/vigillatch.limits.toml`.

Hold SNM. WL is low and BL opposes the held value. One copy of the bit has A forced by an ideal source while B is read, and a second copy has B forced while A is read. Each forced node is swept in 2 mV steps from the level it holds toward the other rail. The sweep direction matters, because each gate has hysteresis and so two branches. Both curves are rotated by 45 degrees, and the largest gap between them along a line parallel to A = B, within the lobe that touches the held state, is the diagonal of the largest square. The square's side is the lobe's SNM, and the hold SNM is the smaller of the lobes for A high and A low. A deck holds only one bit under each sweep. With several bits on one sweep, the operating-point restart at one bit's jump moved the other bits onto their other branch.

Write time. The bit holds the opposite value, BL and BL_N carry the new one, and WL rises at 0.2 ns with 50 ps edges. The write time is the least WL pulse width, from 50% to 50%, after which A and B are within 10% of their new rails at least 3 ns after WL falls. Eleven bisection steps between 0.05 and 5 ns find it to 2.4 ps. Both data values are run, and the tables give the slower. At 5 ns every candidate writes at every corner.

Critical charge. WL is low and BL opposes the held value. A double-exponential current of 10 ps rise and 200 ps fall time constant, Q / (190 ps) × (exp(-t / 200 ps) - exp(-t / 10 ps)), leaves a high node or enters a low node at 0.2 ns. The critical charge is the least Q after which A is on the other side of VDD/2 3 ns after the strike begins, found to 0.5 fC by eleven bisection steps between 0 and 1000 fC.

Mismatch. Each SNM sample is its own run with its own seed. The two curves of a sample come from different copies (gate B of the copy with A forced and gate A of the copy with B forced). Each curve depends only on the gate that drives the read node, so the pair is drawn like the two gates of one bit. The write samples are 25 copies in each of two runs per corner, with seeds 1 and 2, and the same seed is kept through the bisection, so a copy keeps its draw.

## Second methods

`tests/test_sizing.py` holds the lobe and bisection code to hand values (ideal steps, unequal lobes in both orders, a monostable pair, a garbled or missing curve), and `tests/test_sizing_second.py` compares one nominal tt point of each figure with a second simulation or method. The figures below are from a run of that test at commit cc05e3b.

| Figure | Bench | Second method | Result |
|---|---|---|---|
| Hold SNM | rotated axes, 2.0148 V for each lobe | the largest square grown directly between the same curves | 2.0142 V |
| Critical charge | bisection, 140.6 fC (A high) to 206.1 fC (B low) | one transient at 0.95 and one at 1.05 times each charge | the bit holds at 0.95 and flips at 1.05 for all four strikes |
| Write time | bisection, 0.161 ns (write 1) and 0.142 ns (write 0) | one WL pulse 0.9 and one 1.1 times each time | the bit keeps its old value at 0.9 and takes the new one at 1.1 |

## Running the benches

You run all benches from the repository root:

```
.venv/bin/python benches/sizing/stbit_sizing.py
```

The script writes each deck, its log and its data into a folder under `build/sizing/` and prints its progress and the tables above. It runs at most four ngspice processes at once, each with one thread, and the run above took 8 minutes of wall time (28 minutes of CPU time). The options are:

| Option | Effect |
|---|---|
| `--candidates NAME ...` | compare only these candidates (the recommended one is always run) |
| `--no-mismatch` | skip the mismatch samples |
| `--samples N` | write samples per corner (50) |
| `--snm-samples N` | hold SNM samples (200) |
| `--seed N` | first mismatch seed (1) |

## Limits of these figures

The figures are for the schematic. Extraction adds wiring capacitance to the storage nodes, which will raise the critical charge somewhat and slow the write slightly.

The critical charge at ss is 106 fC, only 6% above its limit, with every device at its row limit. A wider `p1` gives real margin. In two fingers of 1.99 um (`p1_fingers`) it reaches 148 fC at ss. `stbit_1` draws `p0`, `p1` and `out_p` in one strip of one width, so it cannot draw that candidate, and its area was not measured.

These benches strike only A and B. The specification's critical charge also covers the inner nets XA, XB, YA and YB, and the power-up and retention checks were not run for the new widths. With the recommended widths `stbit_1` builds a bit of 26 sites, which signoff's drawn checks judge on every landing.
