# vigillatch

vigillatch is a library of hardened storage cells for IHP SG13G2. Every cell is built from the thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos` and runs from 3.3 V. The bits are meant to replace the 1.2 V `sg13g2_dlhq_1` latches that hold trim, threshold and mask settings in pixel read-out chips, and the library measures how far each bit can drift before it loses its state.

Each cell is described in Python as a circuit and a placement. The circuit gives the CDL. The placement gives a Magic Tcl script, which Magic runs in batch to write the layout, GDS and LEF. Nothing is drawn by hand. The project's own ngspice runs on the extracted netlist give a Liberty model at tt, ss and ff, and the Verilog model is written from the typical Liberty. `doc/characterisation.md` explains the models, and `doc/kit_comparison.md` compares `vl_inv_1` with the kit's `sg13g2_inv_1`, and `vl_welatch_1` with `sg13g2_dlhq_1`. The thick-oxide row that every cell sits in is stated once, in `vigillatch/row.py`, and `doc/row.md` explains its height.

## Cells

| Cell | Function | Sites | Size (um) |
|---|---|---|---|
| `vl_inv_1` | inverter, Y = !A | 3 | 1.44 x 7.56 |
| `vl_tap_1` | substrate and NWell tap | 4 | 1.92 x 7.56 |
| `vl_fill_1` | fill | 1 | 0.48 x 7.56 |
| `vl_fill_2` | fill | 2 | 0.96 x 7.56 |
| `vl_stbit_1` | latch bit, Q follows BL while WL is high | 26 | 12.48 x 7.56 |
| `vl_welatch_1` | write-enabled latch bit, Q follows D while WE is high | 30 | 14.40 x 7.56 |

`vl_stbit_1` is the array bit: two cross-coupled classical Schmitt triggers inside a p+ and an n+ guard ring, written from the complementary bit lines BL and BL_N, with an output inverter to Q. `doc/stbit.md` describes it. `vl_welatch_1` is the write-enabled bit: the same storage pair, written from D through a transmission gate while WE is high, with its own D and WE inverters. It replaces `sg13g2_dlhq_1` in configuration registers, with WE in place of GATE, and `doc/welatch.md` describes it. The TI-ST bit, the other drives, the tie cells and the read-port driver are not built yet. `signoff/pending` lists every part of the plan that is still missing.

Each cell has its own module under `vigillatch/cells/`, named after the cell without its `vl_` prefix. The module states the cell's name, circuit, placement and logic, and a bit's module also states its name in the specification, the storage nets of its two halves, its storage loop and its write port. The registry in `vigillatch/cells/__init__.py` lists the modules, and the builder, the characteriser, the guard checker and the benches read every cell's facts from it. The kit latch that the benches measure beside the bits has its loop in `vigillatch/cells/reference.py`. To add a cell, you write its module, add it to the registry's list, add the cell to `[library] cells` in `signoff/vigillatch.toml` (and in `signoff/vigillatch_skew.toml` for a bit), and remove its `plan:cell:` row from `signoff/pending`. `tests/test_listing.py` fails when one of these is missed.

## Guard rules

The project's own guard rules are checked on every bit's GDS by `vigillatch/guard.py` (`make guard`), before signoff runs:

| Rule | Statement |
|---|---|
| G1 | A continuous, contacted p+ ring on VSS encloses every NMOS of the storage pair. |
| G2 | A continuous, contacted n+ ring on VDD encloses every PMOS of the storage pair. |
| G3 | Diffusions of storage nodes that hold opposite levels stand at least the specification's distance apart (2.0 um). |

Storage nodes are found by their Metal1 labels in the top cell. The checker prints each rule per cell and each bit's node spacing, writes `build/guard/report.json`, and exits non-zero on a violation, an unreadable GDS, a missing label or a bit with no storage nodes. The same checker is the command of the `guard` bench, which holds every bit and gives signoff one `node_spacing_*` figure for each.

## Storage bench

`vigillatch/benches/storage.py` measures each bit on its extracted netlist, one ngspice run for each Monte Carlo sample: the butterfly of its loop at VDD and at 0.20 V, a power-up ramp, and a release from both loop nets low and from both high. signoff calls it as the `stbit_storage` and `stbit_retention` benches and judges the hold SNM, power-up and retention rows with its figures. The same bench measures the kit's `sg13g2_dlhq_1` at 1.2 V as a reference that gates nothing. Each sampled run first shows that its model cards carry mismatch terms, and `vigillatch/benches/mismatch.py` keeps that check under `build/storage/mismatch/`, keyed by the cards. `doc/storage.md` describes the method and the results, and `make test` prints every sample that misses a row, with its seed. `python -m vigillatch.benches.samples BEFORE AFTER` compares the storage figures of two projects' signoff runs sample by sample.

`vigillatch/benches/write.py` times both writes of a bit in one transient for each sample, from the enable edge to the moment the bit holds the new value itself, and signoff judges the write-time rows with it as the `stbit_write` and `welatch_write` benches. `doc/write.md` gives the definition, the pulse-width search that confirms it and the results.

`vigillatch/benches/strike.py` finds the critical charge of each bit, the least charge that upsets it when injected into one of its labelled nets, over both stored states and each direction that the net's drains pull it. signoff judges the critical-charge rows with it as the `stbit_strike` and `welatch_strike` benches, and prints the kit latch's figure at 1.2 V beside them. `doc/strike.md` describes the method and the results.

## Tools

You need these on the PATH: Magic, KLayout with its Python module, ngspice, OpenSTA (`sta`), Yosys, Icarus Verilog (`iverilog` and `vvp`) and OpenROAD for the unit tests that read the views, and `signoff`, the sign-off command installed on the machine (`signoff help` describes it). The kit must be installed under `$PDK_ROOT` (default `/opt/pdk`). The Makefile sets `PDK=ihp-sg13g2` for every tool it calls. The Python packages (numpy, liberty-parser and pytest) come from PyPI into `.venv`.

## Building and testing

```
make
make test
```

`make` creates a Python environment in `.venv` (with the packages of `pyproject.toml`), builds every cell under `build/`, extracts it with `signoff extract`, characterises it and writes its Liberty and Verilog. `make test` runs the unit tests, the guard checker, `make block` (the register block through OpenROAD, `doc/rf4x4.md`) and then `signoff run` on `signoff/vigillatch.toml` and `signoff/vigillatch_skew.toml`, and lists the failing samples of the storage rows. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

`make benchmark` times one characterisation table run as one ngspice process and as one process a point, and `doc/characterisation.md` records its result. `doc/budget.md` gives the CPU time of each kind of run and the projection of CI for the whole first release on 2 and on 8 cores. Every step takes its workers from the cores that the process may use, so `taskset -c 0,1 make test` runs as a 2-core machine would.

Every generator writes only under `build/`. After you change a cell, run `make views` to copy its CDL, Tcl, LEF, Liberty and Verilog into `cells/`, `lef/`, `lib/` and `verilog/`, and commit them. CI never runs `make views`, so a view that was not regenerated fails signoff's `rebuilt` check.

## Using the views

| Tool | What to read |
|---|---|
| OpenROAD | the kit's `sg13g2_tech.lef`, then `lef/vl_site.lef` and the cell LEFs |
| OpenSTA | `lib/vigillatch_tt_3p30V_25C.lib`, `lib/vigillatch_ss_3p00V_125C.lib` or `lib/vigillatch_ff_3p60V_m40C.lib` |
| Yosys | the Liberty files with `read_liberty -lib`, and the models with `read_verilog -specify` |
| Icarus Verilog | the models with `iverilog -gspecify`, and `-DUSE_POWER_PINS` for a netlist that connects VDD and VSS |

In a block, set the Metal2 tracks on the site centres with `make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48`, because every signal pin is crossed by two of them, and place `vl_tap_1` at both ends of every row with at most 15 um between taps (`doc/row.md`). The bit-line constraints of `vl_stbit_1` assume ideally driven bit lines (`doc/stbit.md`).

The Verilog models hold their timing checks in the kit's form, `$setuphold` and `$width` with a notifier that makes Q unknown. Yosys does not read these checks, and Icarus 13 ignores them, so each latch model also makes Q unknown by itself after an enable pulse shorter than its least width, or after data that changes within the setup time. Delays are in ps. `tests/test_tools.py` reads every committed view with these four tools and fails on any error or warning that it does not list with a reason.

## Layout

| Folder | Contents |
|---|---|
| `vigillatch/` | row statement (`row.py`), the kit's paths (`kit.py`), the ngspice runner (`ngspice.py`), layout generator, guard checker, characteriser, Verilog writer |
| `vigillatch/cells/` | one module for each cell, and the registry that lists them |
| `vigillatch/benches/` | storage, write and strike benches, with the butterfly, mismatch and report code that they share |
| `cells/NAME/` | generated CDL and Magic Tcl of each cell |
| `lef/` | generated LEF of each cell and of the site |
| `lib/` | generated Liberty at tt, ss and ff, named by process, voltage and temperature (`vigillatch_tt_3p30V_25C.lib`) |
| `verilog/` | generated Verilog model of each cell |
| `blocks/rf4x4/` | the 4 by 4 register block: structural Verilog, OpenROAD flow, stream, SDC, STA script and testbench (`doc/rf4x4.md`) |
| `signoff/` | signoff configurations, the specification and the pending list |
| `benches/` | signoff benches, the schematic sizing benches (`benches/sizing/`) and the review probes |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | row study, design review, timing models, the kit comparison, the bits' descriptions and sizing, and the rf4x4 timing |
