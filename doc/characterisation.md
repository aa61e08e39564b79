# Timing and power models

Every logic cell has a Liberty model at each of the specification's Liberty corners and a Verilog model with a specify block. `vigillatch.characterise` builds the Liberty from the project's own ngspice runs on the netlist that `signoff extract` writes (`build/extracted/NAME.spice`), and `vigillatch.verilog` writes the Verilog from the typical Liberty. `make library` runs both after extraction.

| Corner | Models | VDD | Temperature | Liberty |
|---|---|---|---|---|
| tt | `cornerMOShv.lib mos_tt` | 3.3 V | 25 C | `lib/vigillatch_tt_3p30V_25C.lib` |
| ss | `cornerMOShv.lib mos_ss` | 3.0 V | 125 C | `lib/vigillatch_ss_3p00V_125C.lib` |
| ff | `cornerMOShv.lib mos_ff` | 3.6 V | -40 C | `lib/vigillatch_ff_3p60V_m40C.lib` |

The corners are read from `signoff/vigillatch.limits.toml`, so a corner is never stated twice. The skewed corners sf and fs serve only the storage rows and have no Liberty. A Liberty file and the library inside it are named by process, voltage and temperature, as the kit names its own (`sg13g2_stdcell_typ_1p20V_25C.lib`). `vigillatch.characterise.corners.liberty_name` derives the name, and the characteriser deletes any other Liberty file under `build/lib/`, so that `make views` copies no file of an earlier name. Only the `lib` entries of `signoff/vigillatch.toml` state the names again, and a unit test holds them to the derived ones.

## Conventions

The Liberty keeps the conventions of the kit's `sg13g2_stdcell`, so a design that swaps a kit cell for a vigillatch cell reads the same units.

| Item | Value |
|---|---|
| Units | ns, pF, pW, and pJ for internal energy |
| Delay | 50% of the input to 50% of the output |
| Slew | 20% to 80% of VDD, as measured (`slew_derate_from_library : 1`) |
| Input driver | a straight ramp whose 20% to 80% time is the table's slew, so the whole ramp lasts slew / 0.6 |
| Input slews | 0.02, 0.05, 0.1, 0.2, 0.4, 0.8 and 1.6 ns |
| Loads | 0.001, 0.004, 0.01, 0.02, 0.04, 0.08 and 0.16 pF, times the drive strength |
| max_capacitance | the largest load of the table |
| max_transition | the largest input slew of the table |

## What each figure means

Delay and transition tables come from one transient for each table point and input edge. The output must start within 2% of VDD of one rail and end within 2% of the other, or characterisation stops. The run lasts 2 ns past the input ramp plus 30 kOhm times the load, about four time constants of the slowest output (6.8 kOhm at ss). Its largest step is a fortieth of the slower of the input ramp and the fastest output edge that the load allows (2.5 kOhm times the load), kept between 2.5 and 10 ps. The ramp's corners are breakpoints, so a fast ramp needs no finer step.

The input capacitance is the charge that the input source delivers over a whole edge, divided by VDD, read at 0.1 ns slew and the smallest load. Because the whole edge is integrated, the Miller charge of the switching output is included. `rise_capacitance` comes from the rising input and `fall_capacitance` from the falling one.

Leakage is the power that every source delivers at the operating point of each input state, the input sources included. `cell_leakage_power` is the mean of the states.

Internal energy is the energy that VDD delivers during an edge, less leakage over the same time. On a rising output the energy that VDD puts into the load (C VDD²) is taken off as well, and on a falling output nothing is taken off. Note that `fall_power` of `vl_inv_1` is negative for fast input edges. The rising input pushes charge back into VDD through the PMOS gate capacitance, and the falling input draws it out again, so only the sum of `rise_power` and `fall_power` over a cycle is a dissipated energy.

The tap and fill cells are physical only. As in the kit's Liberty, they carry their area, `dont_touch` and `dont_use`, and the fill cells carry `is_filler_cell`. Their Verilog modules are empty, and signoff's `logic` and `arcs` note that they have no output.

## Latches

`vl_stbit_1` and `vl_welatch_1` are latches. Q of `vl_stbit_1` follows BL while WL is high, and Q of `vl_welatch_1` follows D while WE is high. Each holds its value while its enable is low. BL_N always carries the inverse of BL, so every run switches BL and BL_N together, and signoff is told the same (`legal = "BL ^ BL_N"`). `vl_welatch_1` has no complement pin, because it makes D_N and WE_N inside the cell. The Liberty describes the storage with `latch (IQ, IQN) { enable : "WL"; data_in : "BL"; }` (`"WE"` and `"D"` for `vl_welatch_1`) and gives Q the function `IQ`.

A latch is stated in its own module under `vigillatch/cells/` (`LOGIC` in `stbit_1.py` and `welatch_1.py`) by its enable, data and output pins, its complement pin if it has one, its two storage nets and the nets that follow the inverse storage net:

| Cell | Enable | Data | Complement | Storage nets | Followers |
|---|---|---|---|---|---|
| `vl_stbit_1` | WL | BL | BL_N | A, B | none |
| `vl_welatch_1` | WE | D | none | A, B | FB |

FB is the output of the gate that drives B through the feedback transmission gate, so it sits at B's level whenever the cell holds a value. It must be steered with A and B. Without it, every operating point of `vl_welatch_1` took 214 Newton iterations, with it 26, and an operating point of several held copies fell back to gmin stepping and left some of them between their states. The characteriser stops with an error when a steered net is missing from the netlist.

The groups are the same for both cells. The table names the pins of `vl_stbit_1`, and `vl_welatch_1` has WE in place of WL and D in place of BL.

| Group | Related pin | Type | Grid |
|---|---|---|---|
| `cell_rise`, `cell_fall` and transitions of Q | WL | `rising_edge`, `non_unate` | WL slew by load, 7 by 7 |
| `cell_rise`, `cell_fall` and transitions of Q | BL | `combinational`, `positive_unate` | BL slew by load, 7 by 7 |
| `rise_constraint`, `fall_constraint` of BL | WL | `setup_falling` and `hold_falling` | BL slew by WL slew, 3 by 3 |
| `rise_constraint`, `fall_constraint` of BL_N | WL | `setup_falling` and `hold_falling` | the tables of BL, edges swapped |
| `rise_constraint` of WL | WL | `min_pulse_width` | WL slew, 3 |
| `rise_power`, `fall_power` of Q | WL and BL | | as the delay tables |

The constraint grids use 0.02, 0.2 and 1.6 ns on both axes. `rise_constraint` applies to a rising BL and `fall_constraint` to a falling one.

BL_N carries setup and hold as well, so that OpenSTA checks a late BL_N against the falling WL. Without them, `report_checks` found no path to BL_N. Every run moves BL_N with BL, so a rising BL_N is a falling BL. The `rise_constraint` of BL_N is therefore the `fall_constraint` of BL and its `fall_constraint` the `rise_constraint` of BL, from the same runs. A late BL_N alone, with BL already moved, needs no more time than both moving together, because the early side only helps the write. This was reasoned and not simulated.

A WL table run measures the rising WL that writes a new value. At the point where input charge is read (0.1 ns slew, 0.001 pF), the run first stores the old value: WL starts high with BL at the old value, falls, BL and BL_N change to the new value 1 ns later, and WL rises as the measured edge 1 ns after that. These preparing edges have 0.1 ns slews. Every other point starts with WL low, BL and BL_N already at the new value and the old value held, and WL rises 50 ps after the start. A `.nodeset` of the storage nets and their followers chooses the held value, and a run whose Q does not start at the old value stops characterisation. Delay, slew, WL charge and energy are measured from 50 ps before the measured edge, exactly as for a combinational cell. A BL table run holds WL high and ramps BL and BL_N in opposite directions from the same instant.

The WL capacitance comes from the measured rising edge and from the preparing fall. BL and BL_N capacitances come from the preparing change, while WL is low. While WL is high, the BL source also carries the current that overpowers the storage node, which is no capacitance. signoff's `arcs` check reports a charge over swing of 0.8 to 29 fF for BL, and accepts the WL-low figure at the low end. The D input of `vl_welatch_1` drives only its own inverter, and no write current flows in it.

Internal energy counts VDD alone, as for every cell, so the energy that the BL and BL_N sources deliver while they overpower the storage nodes is left out. `vl_welatch_1` writes through its own inverter from VDD, so its internal energy holds the whole write.

Leakage is given for the six legal states, four with WL low (both BL values, both stored values) and two with WL high. Each state's operating point is steered to its stored value by a `.nodeset` on the storage nets and their followers, and the characteriser stops if Q does not come out at the stored value.

### Setup and hold

Both constraints are measured from the 50% point of BL to the 50% point of the falling WL. A setup value is how long before WL falls BL must arrive, and a hold value is how long after WL falls BL must stay. Each constraint run starts with WL high and BL at its first value, so the operating point stores it.

| Constraint | BL during the run | Q passes when |
|---|---|---|
| Setup | changes to the new value, setup before WL falls | Q ends within 10% of VDD of the new value, 1 ns after the last edge |
| Hold | changes away from the stored value, hold after WL falls | Q ends within 10% of VDD of the stored value and never moves more than half its swing from it |

The hold criterion is signoff's own, which lets an output that should stand move by half its swing. With a rule on the end value alone, signoff still found the cell upset 5% inside the hold of a rising BL at ss (0.02 ns BL slew, 0.2 ns WL slew), because Q can swing past VDD/2 there and recover. The half-swing rule moved that entry by 20 ps.

Each grid point is found by bisection on the offset between BL and WL. The bracket runs from BL changing 0.1 ns after WL has finished falling to BL changing 1 ns before WL starts to fall, so the bracket ends lie clear of both ramps (ss needs under 0.2 ns at the fastest slews). Each round runs the middle of every open bracket in one ngspice process, and the search stops when each bracket is narrower than 1 ps or 0.5% of its passing end, whichever is more, which takes 10 to 13 rounds. The runs use a largest step of 20 ps, which moved the boundaries by at most 1 ps against a 10 ps step, and a `.nodeset` that starts the storage nets at the stored value. The passing end of each bracket is then moved by 2 ps plus 1% of its size towards the passing side, and that value goes into the table.

A last run checks every table entry again. The cell must pass at the entry, and must fail at the entry moved towards the failing side by 30% of its size or by 10 ps, whichever is more. A setup of 200 ps is cut to 140 ps and a hold of -200 ps to -260 ps, which is how signoff's `arcs` check disturbs the cell. If either run does not come out as expected, or a bracket end does not pass or fail as it should, characterisation stops.

The cut of at least 10 ps is there for entries near zero. An entry of a few ps lies only the margin of 2 ps above its boundary, and 30% of it is less than that margin, so no cut by a share alone can fail. The 10 ps cut still shows that the entry lies within 10 ps of the boundary. signoff's `arcs` check cuts by 30% alone, at one grid point of each table. Should that point be an entry of a few ps, the cell is not disturbed 30% short of it and the item fails.

Every hold of `vl_stbit_1` is negative, from -0.1 to -1.5 ns, and about as large as the setups (0.11 to 1.56 ns). The cell flips only after BL has been applied through the open access devices for that long, so BL may change that long before WL falls without upsetting the stored value. The values are kept negative, and are not clamped to zero, because a hold clamped to zero cannot be shown to disturb the cell 30% short of it.

The setups of `vl_welatch_1` run from 85 ps to 1.06 ns and its holds from -646 ps to +36 ps over the three corners (`make views` of commit c8eae0a). The falling WE turns on the feedback gate from FB to B, so a write holds only once the new value has passed through both Schmitt-trigger gates to FB. The holds of a falling D with 1.6 ns WE slew come near zero: -24.7 ps at tt with 0.02 ns D slew, -16.4 ps at ff with 0.2 ns D slew and +35.7 ps at ff with 0.02 ns D slew. The first two are checked with the cut of 10 ps. The schematic netlist gave +6.6 ps for the last, which no cut by 30% can check.

### Least WL pulse

A WL pulse must be long enough to write the cell, which the setup check does not cover when BL arrives before WL rises. The Liberty therefore gives WL a `min_pulse_width` group, as the kit gives the GATE of its latches, with one `rise_constraint` row over the WL slews 0.02, 0.2 and 1.6 ns. The width is taken between the pulse's 50% points. A run starts with WL low, the other value held by the `.nodeset` and BL and BL_N at the new value, and passes when Q ends within 10% of VDD of the new value 1 ns after the pulse. A run whose Q does not start at the other value stops characterisation. A pulse narrower than its own edges is drawn as a triangle that peaks where its rising and falling ramps meet.

Each width is found by bisection from 1 ps to 1 ns past its rise time, for both data values, and the longer of the two is widened by 2 ps plus 1% and written. A data value whose passing end lies under the other value's failing end cannot set the width, so its bracket is no longer halved. A last run requires every written width to write both values, and a width cut by 30% to fail one of them wherever the cut width is still longer than the pulse's edges. At the other points a pulse cannot be cut by 30% and keep its shape, so that half of the check is left out there (signoff's `arcs` check makes the same exception).

## Verilog

Each model counts in ps (`` `timescale 1ps/1ps``) and gives whole numbers. Yosys turns every real number of a specify block into a string parameter and warns, the path delays as well as a negative hold. Each path delay is the tt table entry at 0.2 ns input slew and 0.02 pF load (index position 3 on both axes), rising and falling output in that order. The first lines of each file name the Liberty and the point. Every module, the tap and fill cells included, has VDD and VSS as `inout` ports when `USE_POWER_PINS` is defined, and no logic uses them.

A latch is modelled by a `reg IQ` that an `always @*` block sets to BL while WL is high, and Q is assigned from it. Its specify block holds the WL path `(posedge WL => (Q +: BL))` and the BL path `(BL => Q)`. The timing checks take the form of the kit's `sg13g2_dlhq_1`:

| Check | Limits from |
|---|---|
| `$setuphold(negedge WL, posedge BL, setup, hold, notifier)` | `rise_constraint` of BL |
| `$setuphold(negedge WL, negedge BL, setup, hold, notifier)` | `fall_constraint` of BL |
| `$setuphold(negedge WL, posedge BL_N, setup, hold, notifier)` | `rise_constraint` of BL_N |
| `$setuphold(negedge WL, negedge BL_N, setup, hold, notifier)` | `fall_constraint` of BL_N |
| `$width(posedge WL, width, 0, notifier)` | `min_pulse_width` of WL |

The constraints are the entries at 0.2 ns BL slew and 0.2 ns WL slew (index position 1 on both axes), and the width is the entry at 0.2 ns WL slew. A change of `notifier` sets IQ to x. The module of `vl_welatch_1` is written the same way from its pins, with WE and D and no complement.

Yosys 0.69 stops at `$width` ("Unsupported specify rule type") and at the notifier argument of `$setuphold` (a syntax error), so the checks stand under `` `ifndef YOSYS``. `read_verilog` always defines `YOSYS`, so Yosys reads the function and the path delays only. Icarus 13 reads the checks with `-gspecify`, prints `Timing checks are not supported.` and never changes the notifier. A model without the guard below stored 1 after a 0.1 ns WL pulse, with no message beyond that warning. The model therefore sets IQ to x in its body as well, also under `` `ifndef YOSYS``:

- when WL falls less than the width after it rose,
- when WL falls less than the setup after an edge of BL or BL_N, with the setup of that edge,
- when BL or BL_N changes less than a positive hold after WL fell.

Every hold at tt is negative, so the written models have no lines of the last kind. The bench of signoff's `logic` check moves WL alone or BL and BL_N together (WE alone or D alone for `vl_welatch_1`) and holds each vector for 10 ns, so its enable never falls within a setup of a data edge and the guard stays quiet there.

`tests/test_tools.py` reads the committed `lib/`, `verilog/` and `lef/` with OpenSTA, Yosys, Icarus and OpenROAD, so it needs no build. It fails on a missing tool, a non-zero exit and every line with "error" or "warning" that it does not list with a reason. Its Icarus testbench writes 1 and 0 into each latch, reads Q after each write, and requires x after an enable pulse 1 ps shorter than the `$width`.

## Runs

One ngspice process runs every point of a table and writes each point's waveforms with `wrdata`. A combinational table steps `alterparam` and `reset` between points. A latch's decks give their sources new corners with `alter @vPIN[pwl]` and the load a new value with `alter`, because `reset` sets up every device again, which took about 35 ms a run for `vl_welatch_1`. The delays, slews, charges and energies are then measured in Python. Each process runs single-threaded in its own folder under `build/characterise/CORNER/CELL/`, and a pool runs one process per core. A run is stopped with an error that names its folder when ngspice exits with an error, prints an error, a warning about a missing vector or a nodeset on a missing net, writes no data or unreadable data, or when an edge has no crossing in the expected sense.

Each run folder gets the kit's `.spiceinit` with `set num_threads=1` added. Without it ngspice starts a second OpenMP thread that spins while idle and doubles the CPU time of every run.

To compare one process per table with one process per point, run `make benchmark`. It runs the 49 points of the `vl_inv_1` table for a rising input at tt both ways, one run after another, and checks that the delays agree.

Three runs of `make benchmark` in a row on the 8-core development machine at commit 793f417 gave these times. In every run the delays of both ways agreed to 0.001 ps.

| Run | One process for the table | One process a point | Ratio in wall time | Ratio in CPU time |
|---|---|---|---|---|
| 1 | 3.37 s | 6.58 s | 2.0 | 1.9 |
| 2 | 6.32 s | 8.63 s | 1.4 | 1.3 |
| 3 | 6.36 s | 9.96 s | 1.6 | 1.5 |

The machine's speed drifted between runs, and the CPU time of the same table run doubled with it. One more run of the same code, just before that commit, gave a ratio of 1.1 in wall time, so read the ratio as 1.1 to 2.0. One process per table was the faster in every run. A process loads only the hv model corner, which costs about 50 to 75 ms a run here.

A latch at one corner runs one process for each of its four delay tables, one for leakage, about 25 for the WL pulse search (two data values a round), and up to 15 processes for each of its four constraint tables (both bracket ends, the rounds and the last check, each with 18 short runs or fewer). The characteriser prints the ngspice CPU time of every job and of every cell at each corner. `make views` of commit c8eae0a, on 2 workers (`taskset -c 2,3`) of the 8-core development machine while other work shared it, gave these times.

| Corner | `vl_welatch_1` | `vl_stbit_1` | `vl_inv_1` |
|---|---|---|---|
| tt | 88.4 s | 63.0 s | 2.7 s |
| ss | 72.5 s | 54.3 s | 2.5 s |
| ff | 79.9 s | 54.8 s | 2.4 s |

`make` and `make views` of commit a4cf372, with an earlier layout of `vl_welatch_1` in 31 sites, took 77.0 to 85.9 s a corner of `vl_welatch_1` and 55.1 to 59.4 s a corner of `vl_stbit_1` in the same way.

Before its layout was built, `vl_welatch_1` was characterised twice in the same way from a netlist written from its CDL (each M card made an X card, no wiring capacitance), with the code of commit 26b2be3. Those runs took 74.9 to 88.6 s a corner of `vl_welatch_1` and 54.3 to 69.1 s a corner of `vl_stbit_1`, and both wrote the same Liberty to the last digit. A corner of `vl_welatch_1` at tt in the first of them took 17.9 s for the WE tables, 16.7 s for the D tables, 34.5 s for the four constraint tables, 5.5 s for the pulse search and 0.3 s for leakage.

The code of commit 459f1ba took about 124 s for `vl_welatch_1` at tt (schematic netlist), stopped at ff on the hold near zero, and took 80 to 85 s a corner of `vl_stbit_1`. Four changes brought the times down, each measured on `vl_stbit_1` in the same way:

| Change | `vl_stbit_1`, tt, ss and ff |
|---|---|
| none (commit 459f1ba) | 84.5, 80.0 and 82.4 s |
| sources changed by `alter` in place of `alterparam` and `reset` | 67.6, 71.9 and 71.6 s, with the same Liberty to the last digit |
| WL table points other than the capacitance point, and every pulse run, starting from the held value | 58.8, 62.3 and 69.3 s |
| FB steered with B, and a bisection stop of 0.5% of large values | 54.3 to 69.1 s in the runs above |

The WL tables moved by at most 0.08% and the pulse widths by at most 0.4% against commit 459f1ba. The bisection stop moved setups and holds of `vl_stbit_1` by at most 0.41% (5.6 ps of a 1.34 ns setup). The steered follower saves only on `vl_welatch_1`, whose operating points it cut from 214 to 26 Newton iterations.

## Second methods

Signoff's `arcs` check simulates the delays, slews, pin capacitances, leakage states and rise plus fall energies again, at one grid point each. The project also compares leakage and each edge's energy by its own definition, and the FO4 delay that `doc/kit_comparison.md` reports, against a second method.

| Figure | Second method | Test | Result |
|---|---|---|---|
| Leakage, A low and A high, at tt and ss | a lone off NMOS and a lone off PMOS with the extracted device cards, each at VDD | `tests/test_characterise_second.py` | within 0.1% in every state (commit 793f417) |
| `rise_power` and `fall_power` at 0.1 ns and 0.02 pF, tt | one pulse in a separate deck, with ngspice's `meas integ` of the VDD current over each edge | `tests/test_characterise_second.py` | 53.27 fJ against 53.23 fJ, and -12.39 fJ against -12.38 fJ (commit 793f417) |
| FO4 delay, mean leakage and energy per cycle at tt | the bench `inv_kit` below, run with the tt models | `tests/test_compare.py` | 145.2 ps against 152.2 ps, 0.5535 pW against 0.5535 pW, 307.8 fJ against 310.3 fJ (commit 793f417) |
| Setup and hold of `vl_stbit_1`, both BL edges, at 1.6 ns BL slew and 0.02 ns WL slew, tt | a deck written in the test, which first writes the old value with a WL pulse, and the same pass rules | `tests/test_characterise_second.py` | setups of 502.9 and 461.7 ps and holds of -488.6 and -448.3 ps (BL rise, BL fall) each work, and each fails 4% short (commit cc05e3b) |
| Least WL pulse of `vl_stbit_1` at 0.02 ns WL slew, tt | a deck written in the test that stores the other value and writes each value with one trapezoid pulse | `tests/test_characterise_second.py` | a 154.9 ps pulse writes both values, and a 148.7 ps pulse (4% short) leaves the old value when writing 1 (commit cc05e3b) |
| Setup and hold of `vl_welatch_1`, both D edges, at 1.6 ns D slew and 0.02 ns WE slew, tt | the same deck with D and WE | `tests/test_characterise_second.py` | setups of 578.3 and 835.1 ps and holds of -309.4 and -539.0 ps (D rise, D fall) each work, and each fails 4% short (commit c8eae0a) |
| Least WE pulse of `vl_welatch_1` at 0.02 ns WE slew, tt | the same deck with D and WE | `tests/test_characterise_second.py` | a 386.9 ps pulse writes both values, and a 371.4 ps pulse (4% short) leaves the old value when writing 0 (commit c8eae0a) |
| WE to Q and D to Q delays, each edge, energy per write and mean leakage of `vl_welatch_1` at 0.2 ns and 0.02 pF, tt | the benches `welatch_kit` and `welatch_leakage` below | `tests/test_compare.py` | 313.6, 331.6, 334.1 and 362.7 ps against 313.4, 331.0, 333.7 and 362.1 ps (WE rise, WE fall, D rise, D fall), 706.6 fJ against 708.9 fJ, 4.318 pW against 4.318 pW (commit c8eae0a) |

The leakage states differ by a factor of 1.8 and the two energies differ in sign, so a swapped state or edge fails these tests, and so does a factor of 2. The rise and fall constraints of `vl_stbit_1` differ by 8% at the tested point, and the test cuts each value by 4%. Given the other edge's value, or twice or half the value, the test failed in each of the 12 cases tried. The constraints of `vl_welatch_1` differ by 44% (setup) and 74% (hold) between the edges at its point, and the test failed in each of the 12 such cases and for twice and half the pulse width (schematic netlist, commit 26b2be3, and again at commits a4cf372 and c8eae0a). The latch bench test holds each edge's delay to 3%, because rise and fall differ by 6% to 9% in each arc, and energy and leakage to 5% and 2%. The FO4 test allows 10% on the delay and 5% on leakage and energy. The Liberty delay is 4.6% short, mostly on the rising edge, because the chain's input slews are 15% to 20% longer than the Liberty's fixed point predicts.

signoff also runs the bench `inv_kit` (`benches/inv_kit.sp`) at tt, which drives `vl_inv_1` at a fan-out of four in a chain and holds two unloaded copies in each input state. Its figures are stretch rows that gate nothing, and the goals `inv_fo4_vs_kit`, `inv_leakage_vs_kit` and `inv_energy_vs_kit` divide them by the kit figures of `doc/kit_comparison.md`.

| Figure at tt | Liberty, through `vigillatch.compare` | Bench `inv_kit` in `signoff run` at commit 922997a |
|---|---|---|
| FO4 delay | 145.2 ps | 152.2 ps |
| Leakage, mean of both states | 0.5535 pW | 0.5535 pW |
| Energy per cycle at FO4, load included | 307.8 fJ | 310.3 fJ |

The benches `welatch_kit` (`benches/welatch_kit.sp`) and `welatch_leakage` (`benches/welatch_leakage.sp`) do the same for `vl_welatch_1` at the point of the kit comparison. `welatch_kit` writes 1 and then 0 with WE pulses into 20 fF at 0.2 ns slew and then follows D with WE high. It prints the mean WE to Q delay, the mean D to Q delay and the supply energy per write, from 50 ps before WE rises to 50 ps before it falls, less leakage. `welatch_leakage` holds six unloaded copies in the six leakage states of the Liberty and prints their mean leakage, or nothing if a copy is not at its state. The goals `welatch_delay_vs_kit`, `welatch_d_delay_vs_kit`, `welatch_leakage_vs_kit` and `welatch_energy_vs_kit` divide these by the figures of `sg13g2_dlhq_1` from `python -m vigillatch.compare` (269.0 ps, 278.3 ps, 368.5 pW and 27.63 fJ), which `doc/kit_comparison.md` gives. `signoff sim signoff/vigillatch.toml welatch_kit` and `welatch_leakage` at commit c8eae0a printed 322.2 ps, 347.9 ps, 708.9 fJ and 4.318 pW, so the goals stand at 1.20, 1.25, 25.7 and 0.0117.
