# Storage bench

The storage bench tells you how far a bit can be disturbed before it loses its state. It runs on the netlist that `signoff extract` writes, one ngspice process for each Monte Carlo sample, and prints the figures of the hold SNM, power-up and retention rows. `vigillatch/storage.py` holds the bench and `vigillatch/butterfly.py` the lobe analysis. signoff calls the bench as a command, once for each corner and sample:

| Bench | Command | Figures |
|---|---|---|
| `stbit_storage` | `python -m vigillatch.storage vl_stbit_1` | `snm_min_vdd`, `snm_a_high_vdd`, `snm_a_low_vdd`, `power_up_ok`, `power_up_ramp_ok`, `release_low_ok`, `release_high_ok`, `idd_settled_na`, `retains_0v20`, `snm_0v20_mv` |
| `stbit_retention` | `python -m vigillatch.storage --retention vl_stbit_1` | `vdd_min` |
| `dlhq_storage`, `dlhq_retention` | the same for `sg13g2_dlhq_1` | the same |

## Loop under test

The bench copies the cell's extracted subcircuit and makes its storage nets ports, so that it can force them without cutting a wire. The other pins are held as in storage.

| Cell | Loop nets (A, B) | Inner nets forced in a release | Held pins |
|---|---|---|---|
| `vl_stbit_1` | `a`, `b` | `xa`, `ya`, `xb`, `yb` | WL low, BL at the level of B and BL_N at the level of A, so that each bit line opposes the node it writes |
| `sg13g2_dlhq_1` | `qint`, `qint_b` | `net8`, `net9` (the clocked feedback inverter) | GATE low, which turns on the clocked feedback inverter from `qint_b` to `qint` and turns off the input stage, and D at the level of `qint_b`, opposing `qint` |

The kit cell's nets come from its own layout, which signoff extracts with Magic. Its loop is `qint` through the inverter XP7/XN7 to `qint_b`, and back through the clocked inverter XP5, XP6, XN5 and XN6. Q follows `qint` in both cells.

## Butterfly

Every curve comes from one DC sweep of a path variable s, in which each point starts from the solution of the point before. Both loop nets have a forcing source behind a conductance of up to 1 S, and the path ramps these conductances, the forcing levels, the held pins and VDD. At each supply the path forces A high, sweeps A down to 0 while B is read, and sweeps A back. It then forces B at its present level, releases A, and sweeps B up while A is read. The same is done from the state with A low. Each curve is therefore swept outward from the state that it holds, as the Schmitt trigger's hysteresis requires. The path then ramps VDD down to 0.20 V with A forced high and repeats the four curves there.

The curves are read on the actual voltages of A and B. The side of the largest square in each lobe is found on axes rotated by 45 degrees, as the largest gap between the curves along the diagonal divided by the square root of 2. The lobe is the first region from the held state in which the curves open, and it must close again at the metastable point. A loop whose curves cross only once therefore has a lobe of 0. `snm_min_vdd` is the smaller lobe over VDD.

A curve is refused, and the sample is run again once with four times the points, when the forced node does not span the supply or the read node turns back against its branch by more than 10% of VDD. A lobe whose curves are still refused is left out only when the other lobe is 0, because the smaller lobe is then 0 whatever it holds. This happens when a node of a broken bit floats, as in the cut-feedback fault. A lone point that lies outside both of its neighbours is replaced by their median first. ngspice leaves such points where the device currents fall below about 1e-16 A.

At 0.20 V and -40 C the devices carry about 1e-16 A. The DC path therefore runs with gmin and abstol at 1e-18 (S and A), because the default gmin of 1e-12 S pulls a high node to the ground at that current. A point at a jump of a Schmitt trigger can still need gmin or source stepping or ngspice's transient operating point. Such a point can switch a gate early, which only shrinks the lobe, or turn the curve back, which voids it. The bench prints a note with the number of such points.

## Power-up and release

One transient, before the DC path, does three checks:

1. VDD ramps from 0 to its corner value in 10 us, with every loop net free.
2. All loop nets, inner ones included, are forced low for 20 ns and released.
3. All loop nets are forced high for 20 ns and released.

The transient uses Gear integration and ngspice's default tolerances. A transient that stalls with a timestep too small, as a cold power-up can, is run again once with trapezoidal integration. Each check is made 1 us after its ramp or release. The bit passes when A and B are complementary (one above 0.9 VDD, the other below 0.1 VDD), Q is at the level of A, and IDD averaged over the last 100 ns is below 100 nA. That threshold lies far above the leakage of a settled `vl_stbit_1`, below 1 nA at every corner, and far below the current of a pair that holds A and B at one level. `power_up_ok` is 1 only when all three checks pass.

## Retention

`retains_0v20` is 1 when both lobes at 0.20 V are at least 1% of that supply, which is five points of the sweep. `snm_0v20_mv` gives the smaller lobe. `stbit_retention` finds the lowest VDD at which both states hold by bisection from 0.4 V to a bracket of 5 mV, with nominal devices. Each step is one DC path at that supply. A step whose curve is voided counts as not holding, so the figure can only err high.

## Mismatch

Each sample loads the kit's `mos_<corner>_mismatch` sections with its own seed. Before a sample is judged, the bench runs a reference device of each model in the cell (W = 1 um, L = 0.45 um for hv and 0.13 um for lv) at the fixed seeds 1 and 2 and finds its threshold at 100 nA per square. The bench fails when any model's threshold does not move between the seeds, because the loaded model cards then carry no mismatch terms.

## Second methods

`tests/test_storage_second.py` checks both figures that signoff takes as printed:

- The hold SNM of one sample (tt, seed 10017) against a noise-source flip. The gate inputs are split from the other gate's output in a copy of the netlist, two equal DC sources push against the held state, and the voltage at which the bit flips is read. The bench gave lobes of 2.0024 and 2.0245 V, and the flips came at 2.0040 and 2.0260 V. The two lobes differ by 22 mV, so a swap of the lobes would be caught.
- The retention supply at tt (0.0813 V) against a transient hold of 10 s. At 1.05 times that supply both states hold, and at 0.9 times the A-high state is lost.

`tests/test_butterfly.py` checks the lobe code against ideal steps (lobes of 0.5 and 0.4 V, and unequal lobes in both orders), a lobe 0.4% of VDD on either side of the limit of 0.45 VDD, a loop with one crossing, a held state inside the rails against a square grown directly on the curves, and missing, garbled or truncated curves.

## Results

All figures in this section come from the `.ci/run` of commit 3f11f47 on a clean clone, with 200 samples at each corner and the seeds that signoff gives (1 to 200).

| Corner | Hold SNM / VDD, worst | Mean | Sigma | Power-up and releases | Retains at 0.20 V | Smaller lobe at 0.20 V (mV) | Largest settled IDD (nA) |
|---|---|---|---|---|---|---|---|
| tt | 0.602 | 0.609 | 0.002 | 200 of 200 | 200 of 200 | 75.5 to 87.5 | 0.071 |
| ss | 0.609 | 0.615 | 0.002 | 200 of 200 | 200 of 200 | 43.0 to 57.2 | 0.262 |
| ff | 0.591 | 0.597 | 0.002 | 200 of 200 | 200 of 200 | 88.0 to 99.5 | 0.100 |
| sf | 0.601 | 0.607 | 0.002 | 200 of 200 | 200 of 200 | 47.3 to 65.7 | 0.053 |
| fs | 0.598 | 0.605 | 0.002 | 200 of 200 | 200 of 200 | 50.9 to 65.4 | 0.625 |

Every sample meets the hold SNM limit of 0.45 VDD, with the worst (0.591 VDD at ff) 0.14 VDD above it. The rows at tt come from the specification, and those at ss and ff from the project's own rows `hold_snm_stbit_ss_ff` and `power_up_stbit_ss_ff`, because signoff samples a row that names no corner at the typical corner only. The retention lobe is printed at every corner, but the specification judges retention at the limit at tt only.

The retention supply of `vl_stbit_1`, with nominal devices, is 0.081 V at tt, 0.122 V at ss and 0.072 V at ff, against a limit of 0.20 V.

### Against sg13g2_dlhq_1

The kit's latch was measured by the same bench at 1.2 V and tt with 200 samples, and with nominal devices at ss and ff. These rows are stretch rows, so they gate nothing.

| Figure | `vl_stbit_1` at 3.3 V, tt | `sg13g2_dlhq_1` at 1.2 V, tt |
|---|---|---|
| Hold SNM / VDD, worst of 200 | 0.602 | 0.374 (mean 0.395) |
| Hold SNM / VDD, nominal at ss and ff | see above | 0.389 and 0.389 |
| Hold SNM in volts, worst of 200 | 1.99 | 0.45 |
| Power-up and releases | 200 of 200 | 200 of 200 |
| Retains at 0.20 V | 200 of 200, smaller lobe at least 75.5 mV | 200 of 200, smaller lobe at least 32.3 mV |
| Retention supply, nominal at tt, ss and ff (V) | 0.081, 0.122, 0.072 | 0.119, 0.147, 0.119 |

At its own supply the kit's latch would fail the hold SNM limit of 0.45 VDD in every sample. Its loop is an inverter and a clocked inverter, which have no hysteresis, so its lobes stay below half the supply.

## Failing samples

`make test` lists every sample that misses a row with a limit, with its seed and figure, in `build/storage/failures.md`, and prints it. A run that gave no value is listed too. `doc/storage_failures.md` keeps the list of the run named in it.

## Budget

Each storage sample costs about 2.2 CPU-s: three ngspice runs (two threshold decks and the sample) and the Python around them. The skewed configuration ran its 400 samples in 114 s on 8 cores, and the main configuration its 600 samples of `vl_stbit_1`, 202 runs of the kit reference and three retention bisections in 190 s (run of commit 3f11f47). A retention bisection takes about 8 runs of one DC path, 5 s at tt and ss and 35 s at ff, where the cold curves converge slowly.

| Runs | Count | CPU-min | Wall min on 8 cores |
|---|---|---|---|
| Storage samples of one bit, 200 at each of five corners | 1,000 | 37 | 4.6 |
| Storage samples of the three bits of the plan | 3,000 | 110 | 14 |
| Kit reference, 200 samples at tt and nominal runs at ss and ff | 202 | 7 | 0.9 |
| Retention bisections, tt, ss and ff for each bit | 9 | 2 | under 1 |
| Cut-feedback fault, 200 samples of the broken bit at about 10 CPU-s each | 200 | 33 | 8.2, because signoff runs a fault with 4 jobs |

The whole test step of that run took 950 s wall and 80 CPU-minutes. With the other two bits and their faults added, the estimate is about 30 minutes wall on 8 cores, inside the 60-minute limit. On 2 cores it would be about 90 minutes, which remains the open risk of the design review (R4).
