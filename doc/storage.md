# Storage bench

The storage bench tells you how far a bit can be disturbed before it loses its state. It runs on the netlist that `signoff extract` writes, one ngspice process for each Monte Carlo sample, and prints the figures of the hold SNM, power-up and retention rows. `vigillatch/benches/storage.py` holds the bench and `vigillatch/benches/butterfly.py` the lobe analysis. signoff calls the bench as a command, once for each corner and sample:

| Bench | Command | Figures |
|---|---|---|
| `stbit_storage` | `python -m vigillatch.benches.storage vl_stbit_1` | `snm_min_vdd`, `snm_a_high_vdd`, `snm_a_low_vdd`, `power_up_ok`, `power_up_ramp_ok`, `release_low_ok`, `release_high_ok`, `idd_settled_na`, `retains_0v20`, `snm_0v20_mv` |
| `stbit_retention` | `python -m vigillatch.benches.storage --retention vl_stbit_1` | `vdd_min` |
| `welatch_storage`, `welatch_retention` | the same for `vl_welatch_1` | the same |
| `dlhq_storage`, `dlhq_retention` | the same for `sg13g2_dlhq_1` | the same |

## Loop under test

The bench copies the cell's extracted subcircuit and makes its storage nets ports, so that it can force them without cutting a wire. The other pins are held as in storage.

| Cell | Loop nets (A, B) | Inner nets forced in a release | Held pins |
|---|---|---|---|
| `vl_stbit_1` | `a`, `b` | `xa`, `ya`, `xb`, `yb` | WL low, BL at the level of B and BL_N at the level of A, so that each bit line opposes the node it writes |
| `vl_welatch_1` | `a`, `b` | `xa`, `ya`, `xb`, `yb`, `fb` (the output of gate B ahead of the feedback gate) | WE low, which closes the feedback gate from `fb` to B and opens the write gate, and D at the level of B, so that D_N opposes B through the open write gate |
| `sg13g2_dlhq_1` | `qint`, `qint_b` | `net8`, `net9` (the clocked feedback inverter) | GATE low, which turns on the clocked feedback inverter from `qint_b` to `qint` and turns off the input stage, and D at the level of `qint_b`, opposing `qint` |

The deck joins the probe's storage nets to its own top-level nets by name, so a storage net must not share a name with a net that the deck draws for itself (the forcing levels, the held pins, the path variable and the release switches). The bench fails on such a cell. `vl_welatch_1` showed why: its `fb` was first tied to the forcing level of B, and the lobe read 0.

The kit cell's nets come from its own layout, which signoff extracts with Magic. Its loop is `qint` through the inverter XP7/XN7 to `qint_b`, and back through the clocked inverter XP5, XP6, XN5 and XN6. Q follows `qint` in both cells.

## Butterfly

Every curve comes from one DC sweep of a path variable s, in which each point starts from the solution of the point before. Both loop nets have a forcing source behind a conductance of up to 1 S, and the path ramps these conductances, the forcing levels, the held pins and VDD. At each supply the path forces A high, sweeps A down to 0 while B is read, and sweeps A back. It then forces B at its present level, releases A, and sweeps B up while A is read. The same is done from the state with A low. Each curve is therefore swept outward from the state that it holds, as the Schmitt trigger's hysteresis requires. The path then ramps VDD down to 0.20 V with A forced high and repeats the four curves there.

At VDD a curve is taken at the full step (VDD/250) between 40% and 80% of its sweep from the held state, and at three times that step elsewhere. Every loop of the library jumps inside that window (`vl_stbit_1` at 62% to 66%, `sg13g2_dlhq_1` near 50%). The 0.20 V curves take the coarse step throughout. A curve whose read node moves faster than its forced node outside the window, which marks a jump or a knee, makes the bench run the sample again at the full step everywhere. The segments between the curves are short, because every one of them ends with the forced node at a rail.

The curves are read on the actual voltages of A and B. The side of the largest square in each lobe is found on axes rotated by 45 degrees, as the largest gap between the curves along the diagonal divided by the square root of 2. The lobe is the first region from the held state in which the curves open, and it must close again at the metastable point. A loop whose curves cross only once therefore has a lobe of 0. `snm_min_vdd` is the smaller lobe over VDD.

A curve is refused, and the sample is run again once with four times the points, when the forced node does not span the supply or the read node turns back against its branch by more than 10% of VDD. A lobe whose curves are still refused is left out only when the other lobe is 0, because the smaller lobe is then 0 whatever it holds. This happens when a node of a broken bit floats, as in the cut-feedback fault. A lone point that lies outside both of its neighbours is replaced by their median first. ngspice leaves such points where the device currents fall below about 1e-16 A.

At 0.20 V and -40 C the devices carry about 1e-16 A. The DC path therefore runs with gmin and abstol at 1e-18 (S and A) below 1 V, because the default gmin of 1e-12 S pulls a high node to the ground at that current. The curves at VDD run as a sweep of their own with abstol at 1e-16 A. At 1e-18 A Newton failed at ordinary points of `vl_welatch_1` at tt and ss, fell back to the transient operating point and stalled there for minutes. Samples 1 to 4 of `vl_stbit_1` at each of the five corners were run again one at a time outside signoff with this split, from the headers and netlists of an earlier `signoff run` of the same layout. Every VDD lobe and power-up figure was unchanged, and the 0.20 V lobe moved by at most 0.3 uV. A point at a jump of a Schmitt trigger can still need gmin or source stepping or ngspice's transient operating point. Such a point can switch a gate early, which only shrinks the lobe, or turn the curve back, which voids it. The bench prints a note with the number of such points.

## Power-up and release

One transient, before the DC path, does three checks:

1. VDD ramps from 0 to its corner value in 10 us, with every loop net free.
2. All loop nets, inner ones included, are forced low for 20 ns and released.
3. All loop nets are forced high for 20 ns and released.

The transient uses Gear integration and ngspice's default tolerances. A transient that stalls with a timestep too small, as a cold power-up can, is run again with trapezoidal integration, and if that stalls too, with Gear integration and a largest step of 5 ns instead of 20 ns. In the spec runs of vl_welatch_1 that first gave it 1,000 samples, 25 samples stalled on D_N near 1 V of the ramp with Gear and one of them with trapezoidal integration too. All 25 ran through with Gear at 5 ns. Each check is made 1 us after its ramp or release. The bit passes when A and B are complementary (one above 0.9 VDD, the other below 0.1 VDD), Q is at the level of A, and IDD averaged over the last 100 ns is below 100 nA. That threshold lies far above the leakage of a settled `vl_stbit_1`, below 1 nA at every corner, and far below the current of a pair that holds A and B at one level. `power_up_ok` is 1 only when all three checks pass.

## Retention

`retains_0v20` is 1 when both lobes at 0.20 V are at least 1% of that supply, which is five points of the sweep. `snm_0v20_mv` gives the smaller lobe. `stbit_retention` finds the lowest VDD at which both states hold by bisection from 0.4 V to a bracket of 5 mV, with nominal devices. Each step is one DC path at that supply. A step whose curve is voided counts as not holding, so the figure can only err high.

## Mismatch

Each sample loads the kit's `mos_<corner>_mismatch` sections with its own seed. The bench first trims signoff's header to the lines whose cards define the cell's devices (`cornerMOShv.lib` for `vl_stbit_1`, `cornerMOSlv.lib` for `sg13g2_dlhq_1`), which leaves every figure unchanged and saves about 0.14 s of card loading in each run. Before a sample is judged, a reference device of each model in the cell (W = 1 um, L = 0.45 um for hv and 0.13 um for lv) is run at the fixed seeds 1 and 2 and its threshold is found at 100 nA per square. The bench fails when any model's threshold does not move between the seeds, because the loaded cards then carry no mismatch terms.

The thresholds depend only on the cards, so `vigillatch/benches/mismatch.py` keeps them in `build/storage/mismatch/`, one file for each key. The key hashes the trimmed header without its seed line and comments, the bytes of every file that the header reaches, and the cell's device models. Included files are looked up as ngspice does, on the kit's sourcepath first and then beside the including file. The stored thresholds are judged again on every read, a garbled entry is checked afresh, and an entry is written under a temporary name and renamed, so samples can run in parallel. A nominal run (no seed) never reads or writes the cache. `tests/test_mismatch.py` shows that a nominal header, cards that lost their mismatch terms under the same header, and an lv cell against an hv entry are each checked afresh.

## Second methods

`tests/test_storage_second.py` checks both figures that signoff takes as printed:

- The hold SNM of one sample (tt, seed 10017) against a noise-source flip. The gate inputs are split from the other gate's output in a copy of the netlist, two equal DC sources push against the held state, and the voltage at which the bit flips is read. The bench gave lobes of 2.0024 and 2.0245 V, and the flips came at 2.0040 and 2.0260 V. The two lobes differ by 22 mV, so a swap of the lobes would be caught.
- The retention supply at tt (0.0813 V) against a transient hold of 10 s. At 1.05 times that supply both states hold, and at 0.9 times the A-high state is lost.

`tests/test_butterfly.py` checks the lobe code against ideal steps (lobes of 0.5 and 0.4 V, and unequal lobes in both orders), a lobe 0.4% of VDD on either side of the limit of 0.45 VDD, a loop with one crossing, a held state inside the rails against a square grown directly on the curves, and missing, garbled or truncated curves.

## Results

The figures of `vl_stbit_1` in this section come from the clean-clone `.ci/run` of commit f4f3fb0, after its pins were redrawn, and those of `sg13g2_dlhq_1` from that of commit 3f11f47, each with 200 samples at each corner and the seeds that signoff gives (1 to 200).

| Corner | Hold SNM / VDD, worst | Mean | Sigma | Power-up and releases | Retains at 0.20 V | Smaller lobe at 0.20 V (mV) | Largest settled IDD (nA) |
|---|---|---|---|---|---|---|---|
| tt | 0.604 | 0.609 | 0.002 | 200 of 200 | 200 of 200 | 74.0 to 86.9 | 0.071 |
| ss | 0.610 | 0.615 | 0.002 | 200 of 200 | 200 of 200 | 42.4 to 57.7 | 0.266 |
| ff | 0.592 | 0.597 | 0.002 | 200 of 200 | 200 of 200 | 86.5 to 99.0 | 0.102 |
| sf | 0.602 | 0.607 | 0.002 | 200 of 200 | 200 of 200 | 45.7 to 68.4 | 0.107 |
| fs | 0.600 | 0.605 | 0.002 | 200 of 200 | 200 of 200 | 52.2 to 66.0 | 0.588 |

Every sample meets the hold SNM limit of 0.45 VDD, with the worst (0.592 VDD at ff) 0.14 VDD above it. The rows at tt come from the specification, and those at ss and ff from the project's own rows `hold_snm_stbit_ss_ff` and `power_up_stbit_ss_ff`, because signoff samples a row that names no corner at the typical corner only. The retention lobe is printed at every corner, but the specification judges retention at the limit at tt only.

The retention supply of `vl_stbit_1`, with nominal devices, is 0.081 V at tt, 0.122 V at ss and 0.072 V at ff, against a limit of 0.20 V.

### Against sg13g2_dlhq_1

The kit's latch was measured by the same bench at 1.2 V and tt with 200 samples, and with nominal devices at ss and ff. These rows are stretch rows, so they gate nothing.

| Figure | `vl_stbit_1` at 3.3 V, tt | `sg13g2_dlhq_1` at 1.2 V, tt |
|---|---|---|
| Hold SNM / VDD, worst of 200 | 0.604 | 0.374 (mean 0.395) |
| Hold SNM / VDD, nominal at ss and ff | see above | 0.389 and 0.389 |
| Hold SNM in volts, worst of 200 | 1.99 | 0.45 |
| Power-up and releases | 200 of 200 | 200 of 200 |
| Retains at 0.20 V | 200 of 200, smaller lobe at least 74.0 mV | 200 of 200, smaller lobe at least 32.3 mV |
| Retention supply, nominal at tt, ss and ff (V) | 0.081, 0.122, 0.072 | 0.119, 0.147, 0.119 |
| Critical charge, nominal at tt, ss and ff (fC), from `doc/strike.md` | 145.6, 111.4, 187.4 | 15.9, 13.9, 19.0 |

At its own supply the kit's latch would fail the hold SNM limit of 0.45 VDD in every sample. Its loop is an inverter and a clocked inverter, which have no hysteresis, so its lobes stay below half the supply.

## Failing samples

`make test` lists every sample that misses a row with a limit, with its seed and figure, in `build/storage/failures.md`, and prints it. A run that gave no value is listed too. `doc/storage_failures.md` keeps the list of the run named in it.

## Budget

A storage sample of `vl_stbit_1` at tt costs 0.74 CPU-s (median of 7 runs, against 1.57 s for the bench of commit 1b6b61f on the same sample), and one of `sg13g2_dlhq_1` 0.80 CPU-s. `doc/budget.md` gives the split and the whole CI budget.

The change left every VDD lobe of the 1,200 samples of the main and skewed configurations unchanged to the printed digit, and moved the 0.20 V lobe by at most 0.54 mV. The table compares `signoff run --only spec` of commit 1b6b61f (before) and of commit 38f51bb (after), both with signoff's seeds 1 to 200, as `python -m vigillatch.benches.samples` printed them (`doc/storage_samples.md` holds every figure). Every 0/1 figure and `idd_settled_na` is unchanged in every sample.

| Bench | Corner | Figure | Before: least, mean, sigma | After: least, mean, sigma | Largest change of a sample |
|---|---|---|---|---|---|
| `stbit_storage` | tt | `snm_min_vdd` | 0.6024, 0.6088, 0.00185 | 0.6024, 0.6088, 0.00185 | 0 |
| `stbit_storage` | ss | `snm_min_vdd` | 0.6087, 0.6147, 0.00168 | 0.6087, 0.6147, 0.00168 | 0 |
| `stbit_storage` | ff | `snm_min_vdd` | 0.5910, 0.5970, 0.00183 | 0.5910, 0.5970, 0.00183 | 0 |
| `stbit_storage` | sf | `snm_min_vdd` | 0.6014, 0.6070, 0.00169 | 0.6014, 0.6070, 0.00169 | 0 |
| `stbit_storage` | fs | `snm_min_vdd` | 0.5981, 0.6050, 0.00193 | 0.5981, 0.6050, 0.00193 | 0 |
| `stbit_storage` | tt | `snm_0v20_mv` | 75.49, 82.50, 2.245 | 75.36, 82.39, 2.255 | 0.54 |
| `stbit_storage` | ss | `snm_0v20_mv` | 43.03, 51.55, 2.607 | 43.04, 51.44, 2.621 | 0.36 |
| `stbit_storage` | ff | `snm_0v20_mv` | 88.03, 94.22, 2.228 | 87.98, 94.16, 2.228 | 0.18 |
| `stbit_storage` | sf | `snm_0v20_mv` | 47.35, 57.70, 3.600 | 47.22, 57.58, 3.597 | 0.41 |
| `stbit_storage` | fs | `snm_0v20_mv` | 50.95, 59.55, 2.864 | 50.92, 59.51, 2.864 | 0.08 |
| `stbit_storage` | tt to fs | `snm_a_high_vdd`, `snm_a_low_vdd`, `idd_settled_na`, every 0/1 figure | | unchanged | 0 |
| `dlhq_storage` | tt, 1.2 V | `snm_min_vdd` | 0.3745, 0.3945, 0.00556 | 0.3745, 0.3945, 0.00556 | 0 |
| `dlhq_storage` | tt, 1.2 V | `snm_0v20_mv` | 32.26, 50.59, 4.983 | 32.22, 50.56, 4.981 | 0.07 |
| `dlhq_storage` | tt, 1.2 V | the other lobes, `idd_settled_na`, every 0/1 figure | | unchanged | 0 |

The cut-feedback fault is judged on `hold_snm_stbit_nominal`, a nominal row at tt, ss and ff with the specification's limit of 0.45 VDD, which the clean bit meets at 0.610, 0.616 and 0.599 VDD (tt, ss, ff). In the `signoff run --only spec,faults` of commit 38f51bb the broken bit gave 0 at all three corners, and both faults together took 28 s of the run's wall time.
