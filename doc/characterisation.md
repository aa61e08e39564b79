# Timing and power models

Every logic cell has a Liberty model at each of the specification's Liberty corners and a Verilog model with a specify block. `vigillatch.characterise` builds the Liberty from the project's own ngspice runs on the netlist that `signoff extract` writes (`build/extracted/NAME.spice`), and `vigillatch.verilog` writes the Verilog from the typical Liberty. `make library` runs both after extraction.

| Corner | Models | VDD | Temperature | Liberty |
|---|---|---|---|---|
| tt | `cornerMOShv.lib mos_tt` | 3.3 V | 25 C | `lib/vigillatch_tt.lib` |
| ss | `cornerMOShv.lib mos_ss` | 3.0 V | 125 C | `lib/vigillatch_ss.lib` |
| ff | `cornerMOShv.lib mos_ff` | 3.6 V | -40 C | `lib/vigillatch_ff.lib` |

The corners are read from `signoff/vigillatch.limits.toml`, so a corner is never stated twice. The skewed corners sf and fs serve only the storage rows and have no Liberty.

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

Delay and transition tables come from one transient for each table point and input edge. The output must start within 2% of VDD of one rail and end within 2% of the other, or characterisation stops.

The input capacitance is the charge that the input source delivers over a whole edge, divided by VDD, read at 0.1 ns slew and the smallest load. Because the whole edge is integrated, the Miller charge of the switching output is included. `rise_capacitance` comes from the rising input and `fall_capacitance` from the falling one.

Leakage is the power that every source delivers at the operating point of each input state, the input sources included. `cell_leakage_power` is the mean of the states.

Internal energy is the energy that VDD delivers during an edge, less leakage over the same time. On a rising output the energy that VDD puts into the load (C VDD²) is taken off as well, and on a falling output nothing is taken off. Note that `fall_power` of `vl_inv_1` is negative for fast input edges. The rising input pushes charge back into VDD through the PMOS gate capacitance, and the falling input draws it out again, so only the sum of `rise_power` and `fall_power` over a cycle is a dissipated energy.

The tap and fill cells are physical only. As in the kit's Liberty, they carry their area, `dont_touch` and `dont_use`, and the fill cells carry `is_filler_cell`. Their Verilog modules are empty, and signoff's `logic` and `arcs` note that they have no output.

## Verilog

Each path delay of the specify block is the tt table entry at 0.2 ns input slew and 0.02 pF load (index position 3 on both axes), rising and falling output in that order. The first lines of each file name the Liberty and the point.

## Runs

One ngspice process runs every point of a table, stepping `alterparam` and `reset` between points, and writes each point's waveforms with `wrdata`. The delays, slews, charges and energies are then measured in Python. Each process runs single-threaded in its own folder under `build/characterise/CORNER/CELL/`, and a pool runs one process per core. A run is stopped with an error that names its folder when ngspice exits with an error, prints an error or a warning about a missing vector, writes no data or unreadable data, or when an edge has no crossing in the expected sense.

Each run folder gets the kit's `.spiceinit` with `set num_threads=1` added. Without it ngspice starts a second OpenMP thread that spins while idle and doubles the CPU time of every run.

To compare one process per table with one process per point, run `make benchmark`. It runs the 49 points of the `vl_inv_1` table for a rising input at tt both ways, one run after another, and checks that the delays agree.

Three runs of `make benchmark` in a row on the 8-core development machine at commit 793f417 gave these times. In every run the delays of both ways agreed to 0.001 ps.

| Run | One process for the table | One process a point | Ratio in wall time | Ratio in CPU time |
|---|---|---|---|---|
| 1 | 3.37 s | 6.58 s | 2.0 | 1.9 |
| 2 | 6.32 s | 8.63 s | 1.4 | 1.3 |
| 3 | 6.36 s | 9.96 s | 1.6 | 1.5 |

The machine's speed drifted between runs, and the CPU time of the same table run doubled with it. One more run of the same code, just before that commit, gave a ratio of 1.1 in wall time, so read the ratio as 1.1 to 2.0. One process per table was the faster in every run. A process loads only the hv model corner, which costs about 50 to 75 ms a run here.

## Second methods

Signoff's `arcs` check simulates the delays, slews, pin capacitances, leakage states and rise plus fall energies again, at one grid point each. The project also compares leakage and each edge's energy by its own definition, and the FO4 delay that `doc/kit_comparison.md` reports, against a second method.

| Figure | Second method | Test | Result in `make test` at commit 793f417 |
|---|---|---|---|
| Leakage, A low and A high, at tt and ss | a lone off NMOS and a lone off PMOS with the extracted device cards, each at VDD | `tests/test_characterise_second.py` | within 0.1% in every state |
| `rise_power` and `fall_power` at 0.1 ns and 0.02 pF, tt | one pulse in a separate deck, with ngspice's `meas integ` of the VDD current over each edge | `tests/test_characterise_second.py` | 53.27 fJ against 53.23 fJ, and -12.39 fJ against -12.38 fJ |
| FO4 delay, mean leakage and energy per cycle at tt | the bench `inv_kit` below, run with the tt models | `tests/test_compare.py` | 145.2 ps against 152.2 ps, 0.5535 pW against 0.5535 pW, 307.8 fJ against 310.3 fJ |

The leakage states differ by a factor of 1.8 and the two energies differ in sign, so a swapped state or edge fails these tests, and so does a factor of 2. The FO4 test allows 10% on the delay and 5% on leakage and energy. The Liberty delay is 4.6% short, mostly on the rising edge, because the chain's input slews are 15% to 20% longer than the Liberty's fixed point predicts.

signoff also runs the bench `inv_kit` (`benches/inv_kit.sp`) at tt, which drives `vl_inv_1` at a fan-out of four in a chain and holds two unloaded copies in each input state. Its figures are stretch rows that gate nothing, and the goals `inv_fo4_vs_kit`, `inv_leakage_vs_kit` and `inv_energy_vs_kit` divide them by the kit figures of `doc/kit_comparison.md`.

| Figure at tt | Liberty, through `vigillatch.compare` | Bench `inv_kit` in `signoff run` at commit 922997a |
|---|---|---|
| FO4 delay | 145.2 ps | 152.2 ps |
| Leakage, mean of both states | 0.5535 pW | 0.5535 pW |
| Energy per cycle at FO4, load included | 307.8 fJ | 310.3 fJ |
