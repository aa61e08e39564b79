# Strike bench

The strike bench gives the critical charge of a bit: the least charge that, injected into one of its nets as a particle strike would, upsets the bit. It runs on the netlist that `signoff extract` writes, with nominal devices, and finds the charge of every strike of the bit in one ngspice process. `vigillatch/benches/strike.py` holds it. signoff calls it once for each corner:

| Bench | Command | Configurations | Figures |
|---|---|---|---|
| `stbit_strike` | `python -m vigillatch.benches.strike vl_stbit_1` | main (tt, ss, ff) and skewed (sf, fs) | `qcrit_fc`, `qcrit_outside_fc` |
| `welatch_strike` | `python -m vigillatch.benches.strike vl_welatch_1` | main and skewed | the same |
| `dlhq_strike` | `python -m vigillatch.benches.strike sg13g2_dlhq_1` | main, at 1.2 V | the same |

The rows `critical_charge_stbit` and `critical_charge_welatch` hold `qcrit_fc` to at least 100 fC at every corner. `dlhq_critical_charge` prints the kit latch's figure beside them and gates nothing.

## Strikes

A strike is one net, one stored state and one direction. The struck nets are the internal nets that touch a diffusion. For the library's bits they are read from the Metal1 labels of the top cell in `build/gds/`, so a net that a cell adds is struck as soon as it carries a label. The bench fails on a labelled net without a diffusion and on an internal diffusion net without a label. For a cell that is not ours, such as the kit latch, every internal net of its extracted netlist that touches a diffusion is struck.

| Cell | Struck nets | Strikes |
|---|---|---|
| `vl_stbit_1` | XA, XB, YA, YB, A, B | 16 |
| `vl_welatch_1` | XA, XB, YA, YB, A, FB, B, WE_N, D_N | 28 |
| `sg13g2_dlhq_1` | db, gate_b, gate_bb, net4, net7, net8, net9, qint, qint_b | 28 |

A net is struck down when it touches an NMOS drain or source and up when it touches a PMOS one, because a strike on an n+ diffusion in the substrate pulls its net toward VSS and one on a p+ diffusion in the well pulls it toward VDD. A net with both kinds is struck both ways, from both stored states. The pins are held as in the storage bench (`doc/storage.md`), with WL, WE or GATE low and the bit lines or D opposing the stored value.

The injected current is a double exponential, I(t) = Q / (190 ps) × (exp(-t / 200 ps) - exp(-t / 10 ps)), which starts 0.1 ns into the transient and carries the charge Q. The pulse counts as ended after five fall time constants (1 ns), when 99.3% of its charge is in, and the bit is judged 10 ns after that.

## Upset

A strike upsets the bit when any of these holds at the check:

| Condition | Test |
|---|---|
| Q differs from the stored value | Q is more than 10% of VDD from its stored level |
| A storage node has not returned to its own level | a storage node is more than 10% of VDD from its level before the strike |
| A and B are at the same level | both lie on the same side of VDD/2 |
| IDD is more than ten times the leakage | the supply current of the state at the check is more than ten times that of the held state |

The storage nodes are the bit's guard labels (A, XA, YA, B, XB, YB, and FB in `vl_welatch_1`). The kit latch has no labels, so its storage nodes are its loop nets `qint` and `qint_b`.

The supply current is that of the operating point that ngspice finds from every net's level at the check, with the strike off, and the leakage is that of the held state's operating point. The transient's own current at the check cannot be used. The inner nodes of a Schmitt trigger sit a threshold below or above a rail, where their feedback device runs in subthreshold, so they return over microseconds. 10 ns after a 50 fC strike on XA of `vl_welatch_1` at tt, XA was still 0.3 V low and the supply delivered 3 nA to it, against a leakage of 1.3 pA. This was seen in a run outside signoff on the extracted netlist. The operating point from the levels at the check settles into the state that the bit will keep, so a bit that is still returning counts as held, and one caught in a state that draws current, as a TI-ST pair with A and B at one level would be, counts as upset.

## Search

Each strike's charge is found by bisection of its logarithm between 1 and 2000 fC. The first round strikes with 2000 fC. A strike that does not upset the bit there ends with no upset up to 2000 fC. The second round strikes with 1 fC, and a strike that upsets there makes the bench fail. Ten more rounds halve the bracket down to 1%, and the figure is the least charge that upset. Every search of a bit runs in one ngspice process. Each round changes the strike's peak with `alterparam`, runs `reset` and the transient, and then finds the operating point of the state at the check.

Before the first strike the bench finds the held state of each stored value. A and B are forced to their levels through 1 ohm, the operating point is found, and its levels become the starting guesses (`.nodeset`) of every net once the forcing is let go. Every strike from that stored value starts its transients from those guesses. Guesses taken from every net's level at the check give the operating point of the state at the check.

The deck judges every round itself and prints every level that it judged. The bench reads the log, judges each round again with the same conditions, and fails when the two verdicts differ, when a round's charge is not the one that the search would take, when a search has rounds missing or left over, or when a line cannot be read. A transient near the top of the bracket can stall at the strike's edge (a 2000 fC strike up on YA of `vl_welatch_1` at tt did), so a stalled round is run again with a largest step of 10 ps, and then with gear at 10 ps. Each round line prints the time that its transient reached, and a round that stalled in all three attempts fails the bench.

The transient runs with trap and a largest step of 50 ps. The search of A struck down in `vl_welatch_1` at ss gave 112.27 fC at this step and at 5 and 2 ps, and a fixed-charge transient at 5 ps keeps the bit at 112.0 fC and flips it at 112.27 fC. The search of `net9` in `sg13g2_dlhq_1` at tt gave 15.94 fC at this step and 16.06 fC at 5 and 2 ps. With gear at 50 ps the two read 1.5% and 4.6% high, and with trap at 200 ps the figure of A at tt moved by 8%, from 146.7 to 158 fC. These runs were made outside signoff, from the headers and netlists of the `.ci/run` of commit 92f8f8f.

## Outside the rails

The hv junction model in the kit's cards stops clamping above its imax of 2 mA. A strike of several hundred femtocoulombs therefore drives its net several volts past the rail that it pulls toward, where a real junction would clamp it. WE_N of `vl_welatch_1` reached -4.6 V in the strike of 638 fC that upset the bit at tt. The bench prints each strike's result with the extreme voltage of its net, at the least charge that upset, or at 2000 fC where none did. A result reached with the net more than 0.8 V outside the rails is reported as `qcrit_outside_fc` and its strike, apart from the plain critical charge `qcrit_fc`.

## Results

The figures of `vl_stbit_1` come from the clean-clone `.ci/run` of commit f4f3fb0, after its pins were redrawn, and the others from that of commit 92f8f8f. In both runs `signoff run` ran the benches on the extracted netlists of both configurations. Commit 92f8f8f set each attempt's method before `reset`, which puts back the netlist's options, so every round there ran with trap. The bench now sets it after `reset` and names each strike by its stored value, and all 13 runs made again from that run's headers and netlists gave the same figures for every strike.

| Corner | VDD (V) | Temperature (C) | `vl_stbit_1` (fC) | `vl_welatch_1` (fC) | `sg13g2_dlhq_1` at 1.2 V (fC) | `vl_stbit_1` / kit | `vl_welatch_1` / kit |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | 25 | 145.6 | 146.7 | 15.9 | 9.2 | 9.2 |
| ss | 3.0 | 125 | 111.4 | 112.3 | 13.9 | 8.0 | 8.1 |
| ff | 3.6 | -40 | 187.4 | 191.6 | 19.0 | 9.8 | 10.1 |
| sf | 3.6 | -40 | 179.2 | 181.9 | | | |
| fs | 3.0 | 125 | 116.5 | 117.4 | | | |

Both bits meet the limit of 100 fC at every corner, with the least margin at ss (11.4 fC for `vl_stbit_1` and 12.3 fC for `vl_welatch_1`). At every corner the least charge is set by A struck down while the bit stores 1, with D or the bit lines opposing it, and the bit flips. The kit latch's least charge is set by `net9` struck down while it stores 1, which flips it too. At each corner its figure is about a ninth of the bits'.

The strikes at ss, the worst corner, show where the margin lies. Each strike is named by its net, its direction and the stored value (that of A and Q), as the bench prints it.

| Strike | `vl_stbit_1` (fC) | `vl_welatch_1` (fC) |
|---|---|---|
| A down, stored 1 | 111.4 | 112.3 |
| A up, stored 0 | 137.2 | 138.2 |
| B down, stored 0 | 124.6 | 134.2 |
| B up, stored 1 | 153.3 | 146.7 |
| FB down, stored 0 | | 139.2 |
| FB up, stored 1 | | 167.6 |
| XA down, stored 1 | 973.5, outside | 995.4, outside |
| XB down, stored 0 | 1,018, outside | 1,096, outside |
| D_N down, stored 0 | | 802.6, outside |
| WE_N down, stored 1 | | 1,776, outside |
| YA and YB up, both states | none up to 2,000 | none up to 2,000 |

"outside" marks a result reached with the struck net more than 0.8 V outside the rails. The inner nodes upset the bits only there, so their figures rest on the junction model beyond its clamp. A strike up on a node that already holds VDD, or down on one that holds VSS, upsets neither bit below 700 fC, and then only outside the rails. The least of all results outside the rails is printed as `qcrit_outside_fc` (at ss, 845.4 fC for `vl_stbit_1`, with B struck down while it holds VSS, and 718.1 fC for `vl_welatch_1`, with A struck down while it holds VSS).

## Second methods

`tests/test_strike_second.py` runs the bench's search for the strike that sets the least charge of `vl_welatch_1` at ss (A struck down with A high) and then three fixed-charge transients of its own deck with a largest step of 5 ps, judged by Q alone. At 0.95 times the figure the bit holds, at 1.05 times it flips, and at 1.05 times struck up instead of down it holds. A figure half or twice the truth, or a strike in the wrong direction, fails this test.

`tests/test_strike.py` strikes a 100 fF capacitor with the bench's own source line and compares the step with Q / C by hand (0.5 V for 50 fC, in both directions), which catches a wrong peak factor or sign. It also tests each upset condition just inside and just past its limit, the least charge over unequal results in both orders, results outside the rails, a search that never upsets and one that always does, and logs with a missing search, a garbled or short line, a stalled transient, a wrong charge or a verdict that differs from the bench's.

## Cost

One run of the bench at one corner, with every strike of the bit, took 9.9 to 13.2 CPU-s for `vl_stbit_1`, 23.1 to 25.4 s for `vl_welatch_1` and 15.5 to 16.5 s for `sg13g2_dlhq_1`. These are the user and system times of each run of the `.ci/run` above made again outside signoff, four at a time, from its own header and netlist. A strike that does not upset the bit at 2000 fC costs one round, and one that does costs twelve, each of them a transient and an operating point. `doc/budget.md` counts them.

## Limits

- The bisection assumes that a strike that upsets the bit at one charge also upsets it at every larger charge. A bit that upsets only inside a window of charge below the figure would be missed.
- The kit latch's nets `net8` and `net9` sit a threshold from a rail in the held state, like the inner nodes of our bits, and at 1.2 V the band of 10% of VDD is only 0.12 V. They are struck, but they are not held to their level, because they are not storage nodes of its loop.
- Every figure is for nominal devices. No mismatch sample is struck.
