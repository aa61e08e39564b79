# Write bench

The write bench tells you how long the enable of a bit (WL of `vl_stbit_1`, WE of `vl_welatch_1`) must stay high before the bit holds the new value by itself. It runs one ngspice process with one transient for each corner and Monte Carlo sample, on the netlist that `signoff extract` writes, and prints the figure of the write-time rows. `vigillatch/benches/write.py` holds the bench, and signoff calls it as a command:

| Bench | Command | Figures |
|---|---|---|
| `stbit_write` | `python -m vigillatch.benches.write vl_stbit_1` | `time_ns`, `write1_ns`, `write0_ns` |
| `welatch_write` | `python -m vigillatch.benches.write vl_welatch_1` | the same |

`time_ns` is the larger of the two writes, and the rows `write_time_stbit` and `write_time_welatch` hold it to at most 1 ns at ss, ff and sf. `write1_ns` is the write of a 1 over a stored 0, and `write0_ns` the write of a 0 over a stored 1.

## Testbench

Both writes of a sample run one after the other in the same transient, so that they meet the same mismatch draw. The bit starts from a stored 0, which `.ic` sets on A and B for the operating point, so no second simulation is needed to store it.

| Time (ns) | Event |
|---|---|
| 0 | A low, B high. The data pins carry a 1 (BL high and BL_N low, or D high) |
| 0.1 | The enable rises for the first write, with a 10 ps edge |
| 5.1 | The enable falls, 5 ns after it rose (50% to 50%) |
| 6.11 | The data turn to 0, which opposes the stored 1 |
| 15.11 | Check of the stored 1, 10 ns after the pulse |
| 15.21 to 20.21 | The enable pulse of the second write, which writes a 0 |
| 30.22 | Check of the stored 0 |

A check passes when A, B and Q lie within 10% of the rails of the written value. The bench also checks that the bit holds the old value when each pulse begins. The transient takes steps of at most 1 ns with `trtol` at 1, which kept every write time at ss, ff and sf within 1% of a run with steps of at most 2 ps (nominal devices, run of 2026-12-23).

## Definition of the write time

A write time runs from the 50% point of the enable edge to the moment at which the bit holds the new value itself. The moment means what the pulse-width search of the sizing bench (`doc/stbit_sizing.md`) means by the write time: an enable pulse that ends after it writes the bit, and a shorter one leaves the old value. The long pulse cannot show that moment directly, so the bench reads it from the storage nets:

| Bit | What the write drives | Moment taken |
|---|---|---|
| `vl_stbit_1` | A and B, through the access devices | A and B cross |
| `vl_welatch_1` | B alone, through the write transmission gate | A has travelled a quarter of VDD from its old rail |

In `vl_stbit_1` both nodes are driven, and its two halves are alike, so the bit decides close to the line on which A equals B. At the shortest pulse that writes, A and B had passed each other by 0.015 to 0.041 VDD, so the bench reads the write 1.7 to 4.3% short.

In `vl_welatch_1` the write gate moves B past the middle of the supply well before A follows, so B tells you nothing about the moment. When WE falls the feedback gate joins B to FB, which still carries the old value, and the bit keeps the new value only if gate A has already moved A far enough. At the shortest pulse that writes, A had travelled 0.260 to 0.266 VDD in a write of 1 and 0.167 to 0.179 VDD in a write of 0, at every corner and in every sample that the search ran. A quarter of VDD reads the write of 1 1.0 to 1.5% short and the write of 0 5.1 to 6.4% long. The write of 0 is the slower one, so `time_ns` of this bit errs on the long side. The share is kept in `WRITE_PORT` in `vigillatch/cells/welatch_1.py`, and it must be checked again with the search when the extracted layout replaces the schematic.

## Failures

The bench prints its reason on stderr and exits with 1, which fails the sample, when:

- the bit does not hold the old value when a pulse begins,
- the moment is not reached before the enable falls,
- the bit does not hold the new value at the check,
- ngspice reports an error or writes no data, or the data are garbled, cut short or out of order,
- a sampled run's model cards carry no mismatch terms (the check of `vigillatch/benches/mismatch.py`, shared with the storage bench and cached under `build/storage/mismatch/`),
- a signoff variable (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_VDD`) is unset.

## Second method

`benches/write/pulse_search.py` runs the bench at all five corners, with nominal devices and with five samples at ss, and bisects the enable pulse width to 0.5 ps for each write. Each pulse run holds the same devices in the same order under the same seed as the bench, so a sample keeps its draw. The run of 2026-12-23 03:54 at commit 3690cd6 gave, on the extracted `vl_stbit_1` and the schematic of `vl_welatch_1`:

| Cell | Write | Bench / search, five corners | Bench / search, five samples at ss | Node at the shortest pulse |
|---|---|---|---|---|
| `vl_stbit_1` | 0 to 1 | 0.957 to 0.965 | 0.960 to 0.966 | A - B at 0.030 to 0.041 VDD |
| `vl_stbit_1` | 1 to 0 | 0.976 to 0.982 | 0.979 to 0.983 | A - B at 0.015 to 0.023 VDD |
| `vl_welatch_1` | 0 to 1 | 0.985 to 0.987 | 0.986 to 0.990 | A at 0.260 to 0.266 VDD |
| `vl_welatch_1` | 1 to 0 | 1.052 to 1.064 | 1.051 to 1.057 | A at 0.167 to 0.179 VDD |

The same search on the extracted `vl_welatch_1` of commit c708f48 (30 sites) put the bench longer than the search, so `time_ns` errs on the safe side. The shortest pulse left A nearer its old rail than on the schematic, and the quarter of VDD was kept.

| Cell | Write | Bench / search, five corners | Bench / search, five samples at ss | Node at the shortest pulse |
|---|---|---|---|---|
| `vl_welatch_1`, extracted | 0 to 1 | 1.055 to 1.065 | 1.062 to 1.069 | A at 0.191 to 0.198 VDD |
| `vl_welatch_1`, extracted | 1 to 0 | 1.061 to 1.071 | 1.055 to 1.064 | A at 0.165 to 0.183 VDD |

`tests/test_write_second.py` holds the bench to this at nominal ss. A pulse of 0.9 times each write time must leave the old value, and a pulse of 1.1 times must write the new one, for both writes of both bits. A figure off by a factor of 2, or the two writes swapped, fails it.

## Results

The nominal figures of `vl_stbit_1` come from `signoff sim signoff/vigillatch.toml stbit_write --samples 0` and the same run of `signoff/vigillatch_skew.toml` at commit f4f3fb0, after its pins were redrawn, and its sampled ranges from the clean-clone `.ci/run` of that commit (200 samples at each corner). The nominal figures of the schematic of `vl_welatch_1` come from the search run above, and those of the schematic of `vl_welatch_1` from 20 samples at each corner (seeds 1 to 20) run one at a time outside signoff. For the extracted `vl_welatch_1` the nominal figures come from the search run of commit c708f48 above, and the sampled ranges from the 200 samples at each corner of the clean-clone `.ci/run` of commit d7851c0.

| Cell | Corner | Nominal write of 1 (ns) | Nominal write of 0 (ns) | `time_ns` over the samples (ns) |
|---|---|---|---|---|
| `vl_stbit_1` | ss | 0.194 | 0.176 | 0.189 to 0.202 |
| `vl_stbit_1` | ff | 0.113 | 0.103 | 0.111 to 0.117 |
| `vl_stbit_1` | sf | 0.138 | 0.126 | 0.135 to 0.143 |
| `vl_welatch_1` (extracted) | ss | 0.572 | 0.635 | 0.620 to 0.648 |
| `vl_welatch_1` (extracted) | ff | 0.265 | 0.289 | 0.284 to 0.295 |
| `vl_welatch_1` (extracted) | sf | 0.293 | 0.329 | 0.323 to 0.335 |
| `vl_welatch_1` (schematic) | ss | 0.526 | 0.636 | 0.627 to 0.643 |
| `vl_welatch_1` (schematic) | ff | 0.253 | 0.293 | 0.289 to 0.296 |
| `vl_welatch_1` (schematic) | sf | 0.277 | 0.331 | 0.327 to 0.333 |

Every sample meets the 1 ns limit with a wide margin. The write of `vl_stbit_1` is slowest at ss, as in the schematic sizing bench.

## Cost

A sample took 0.29 CPU-s in the `signoff sim` runs above (117 CPU-s for the 400 samples of the main configuration and 57 CPU-s for the 200 of the skewed one, signoff's own work included, with two jobs on a machine that other work loaded to about 4.5). Timed alone with `farm-bench` on 2026-12-23 (15 runs, seed 7, cached mismatch check), the median was 0.27 to 0.34 CPU-s at ss, ff and sf for either bit. About 0.12 s of it is ngspice loading the trimmed hv cards and setting up the cell, 0.10 to 0.17 s is the transient of 160 to 270 points, and 0.09 s is Python. The bench does not import numpy, which `vigillatch.ngspice` now loads only for its `waveform` reader. The first sample of a corner also runs the two threshold decks of the mismatch check, which are then cached.

## Running the bench

```
signoff sim signoff/vigillatch.toml stbit_write --corner ss --samples 0
signoff sim signoff/vigillatch.toml stbit_write -j 2
.venv/bin/python benches/write/pulse_search.py --samples 5
```

To run one sample by hand, give the bench the variables that signoff would give it, with a header such as one of the `header.spice` files that signoff leaves in its run folders:

```
SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=build/extracted/vl_stbit_1.spice \
SIGNOFF_DIR=build/write_run SIGNOFF_VDD=3.0 SIGNOFF_SEED=7 \
.venv/bin/python -m vigillatch.benches.write vl_stbit_1
```

The search writes the schematic of `vl_welatch_1` for itself while `build/extracted/vl_welatch_1.spice` does not exist, and says which netlist it used in its table.
