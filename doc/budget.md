# CI budget

CI must end within 60 minutes on a machine that may have only 2 cores, so every kind of run is counted in CPU time. Wall time is the CPU time of the parallel work over the cores, plus the steps that do not spread over cores (installs, unit tests, the block flow and signoff's own serial work). The plan allows 106 CPU-minutes of parallel work and 6 minutes of serial work for the whole first release.

## Run of commit 98cb88f

The move to one module for each cell and to `vigillatch/benches/` was run as a clean clone of commit 98cb88f pinned to six cores (`taskset -c 0-5`, empty HOME, `shared/` beside it). It ended green with a test step of 12.0 minutes and 3,420 CPU-s (user and system), with the block. The registry now imports every cell module, which adds about 20 to 25 ms of CPU to each storage and write run (40 runs of each bench's start, timed alone). Over the samples of the first release that is about 1.5 CPU-minutes, and no step was cut to pay for it. The strike bench starts about 70 ms faster, because it no longer imports numpy. No 2-core run was made of it.

## Run of commit f4f3fb0

The views repair (two-track pins, the view test, the new Liberty names) was run as a clean clone of commit f4f3fb0 on all 8 cores (empty HOME, `shared/` beside it). It ended green in 8.6 minutes of test step, with 3,091 CPU-s (user and system) against 3,329 s for commit 8ca211c below. Its unit tests (627, with the tool-read test) took 68 s against 65 s, so the repair adds no unit of the budget. No 2-core run was made of it.

## Run of commit 8ca211c

With the strike benches of both bits and of the kit latch, a clean clone of commit 8ca211c pinned to cores 0 and 1 (`taskset -c 0,1 bash .ci/run`, empty HOME, `shared/` beside it) ended green in 30.0 minutes, with `SIGNOFF OPEN` for both configurations. Nothing else ran on those two cores.

| Step | Wall, 2 cores | CPU (user and system) |
|---|---|---|
| venv and pip | 9 s | 9 s |
| cells and extract | 2 s | 4 s |
| characterise | 201 s | 397 s |
| verilog and compare | 3 s | 3 s |
| unit tests (527) | 65 s | 65 s |
| guard | 0.2 s | 0.2 s |
| `signoff run`, main configuration (spec 936 s, faults 37 s) | 974 s | 1,809 s |
| `signoff run`, skewed configuration | 547 s | 1,042 s |
| failing-sample list | 0.9 s | 0.8 s |
| whole test step | 1,802 s (30.0 min) | 3,329 s (55.5 min) |

The strike runs add about 4.6 CPU-minutes (`doc/strike.md`), and the run still took less CPU time than that of commit c708f48 below, mostly because characterisation took 75 CPU-s less. The same run on all 8 cores took 9.2 minutes, and the one of commit 92f8f8f 13.0 minutes.

## Run of commit c708f48

With `vl_welatch_1` in both configurations (its storage, retention and write benches, its Liberty and the D/WE fault), a clean clone of commit c708f48 pinned to cores 0 and 1 (`taskset -c 0,1 bash .ci/run`, empty HOME, `shared/` beside it) ended green in 30.2 minutes, with `SIGNOFF OPEN` for both configurations. Nothing else ran on those two cores.

| Step | Wall, 2 cores | CPU (user and system) |
|---|---|---|
| venv and pip | 15 s | 15 s |
| cells and extract | 3 s | 5 s |
| characterise | 236 s | 472 s |
| verilog and compare | 3 s | 3 s |
| unit tests (471) | 66 s | 66 s |
| guard | 0.2 s | 0.2 s |
| `signoff run`, main configuration (spec 893 s, faults 39 s) | 932 s | 1,744 s |
| `signoff run`, skewed configuration | 556 s | 1,058 s |
| failing-sample list | 0.8 s | 0.8 s |
| whole test step | 1,814 s (30.2 min) | 3,363 s (56.1 min) |

The serial work came to 131 s (1,814 s of wall time against 3,363 CPU-s over two cores). The clean-clone `.ci/run` of commit d7851c0 on all 8 cores took 560 s.

## Runs of commit eedb424

Both runs were clean clones of commit eedb424 with an empty HOME and a copy of `shared/` beside them, started at the same time on the 8-core development machine. One was pinned to cores 0 and 1 (`taskset -c 0,1 bash .ci/run`), the other to cores 2 to 7. Every step takes its workers from the cores that the process may use (`nproc` in the Makefile, `os.sched_getaffinity` in the characteriser). Both ended green, with `SIGNOFF OPEN` for both configurations.

| Step | Wall, 2 cores | Wall, 6 cores | CPU (user and system) |
|---|---|---|---|
| venv and pip | 9 s | 9 s | 9 s |
| cells and extract | 2 s | 1 s | 3 s |
| characterise | 134 s | 47 s | 259 s |
| verilog and compare | 2 s | 2 s | 2 s |
| unit tests (373) | 42 s | 42 s | 42 s |
| guard | 0.2 s | 0.2 s | 0.2 s |
| `signoff run`, main configuration | 413 s | 152 s | 753 s |
| `signoff run`, skewed configuration | 172 s | 60 s | 326 s |
| failing-sample list | 0.3 s | 0.4 s | 0.3 s |
| whole test step | 776 s (12.9 min) | 314 s (5.2 min) | 1,396 s (23.3 min) |

In the main configuration, spec took 375 s and faults 38 s of the 2-core run (127 s and 24 s on 6 cores). The same run of commit 1b6b61f pinned to two cores took 63 minutes 21 seconds, with characterisation at 386 s and the main configuration at 2,981 s (faults 2,177 s).

## Unit costs

| Unit | Before (1b6b61f) | Now | Measured by |
|---|---|---|---|
| Storage sample of `vl_stbit_1`, tt | 2.1 CPU-s in CI, 1.57 s alone | 0.74 s alone, 0.80 s in CI | 7 runs of one sample alone (median), and the skewed configuration's 400 samples in the runs above |
| Storage sample of `vl_stbit_1`, each corner | | 0.71, 0.80 and 1.19 s alone (tt, ss, ff) | 5 samples alone at each corner, with one BLAS thread as signoff runs them, from the run folders of the `.ci/run` of commit d7851c0 (mean) |
| Storage sample of `vl_welatch_1`, each corner | not built | 1.10, 1.12 and 1.03 s alone (tt, ss, ff) | the same |
| Storage sample that stalls in its transient | | one or two more transients of about 0.3 s | 25 of the 1,000 samples of `vl_welatch_1` ran a second transient and 2 a third, in the spec runs of commit d7851c0 |
| Storage sample of `sg13g2_dlhq_1`, tt, 1.2 V | 2.2 s | 0.80 s alone | 5 runs of one sample (median) |
| Cut-feedback fault | 200 broken samples, 36 CPU-min | 3 nominal runs, 32 CPU-s (tt 8.1, ss 1.4, ff 22.6) | each broken run alone, from the fault run's own header and netlist |
| Both faults in `signoff run` | 548 s of wall time on 8 cores for the cut-feedback fault alone | 38 s of wall time on 2 cores, so at most 76 CPU-s | the runs above |
| Characterisation of `vl_stbit_1`, one corner | 207 s | 54 to 63 s, 57 s on average | `make views` of commit c8eae0a and `make` and `make views` of commit a4cf372 on 2 workers, tt, ss and ff (`doc/characterisation.md`) |
| Characterisation of `vl_welatch_1`, one corner | | 73 to 88 s, 81 s on average | the same three runs |
| Characterisation of `vl_inv_1`, one corner | 6.5 s | 2.3 to 2.7 s | the same three runs |
| Retention bisection of `vl_stbit_1` | 5 to 35 s | 6.8, 3.2 and 28.1 s (tt, ss, ff) | each run alone |
| Retention bisection of `sg13g2_dlhq_1`, tt | | 3.5 s | one run alone |
| Write sample of `vl_stbit_1` or `vl_welatch_1` | not built | 0.29 s in `signoff sim`, 0.27 to 0.34 s alone; `vl_welatch_1` 0.21 to 0.32 s alone | the 400 samples of `signoff sim signoff/vigillatch.toml stbit_write` at commit 3690cd6 with two jobs, and 15 runs of one sample alone at ss, ff and sf (median), `doc/write.md`; 3 samples of `vl_welatch_1` at ss and ff from the run folders of commit d7851c0 |
| Critical-charge search, one bit or the kit latch at one corner | not built | `vl_stbit_1` 9.9 to 13.2 s, 11.6 s on average; `vl_welatch_1` 23.1 to 25.4 s, 23.6 s; `sg13g2_dlhq_1` 15.5 to 16.5 s, 16.0 s | each run of the `.ci/run` of commit 92f8f8f made again alone from its own header and netlist, four at a time, user and system time (`doc/strike.md`) |
| Register block (`make block`: flow, tap check, stream and timing at three corners) | not built | 4.3 CPU-s, 3.4 s of wall time; the `routed` check about 13 CPU-s and 8 s of wall time | `make block` at commit 72e44d1 on 8 cores (each step's `===` line), and `signoff run --only routed` in the probe of the views issue |

A storage sample of `vl_welatch_1` costs about 1.1 s, 0.4 s over the plan's line. Its ngspice run takes 0.74 s against 0.53 s for `vl_stbit_1` at tt, because the cell has 22 devices instead of 16, and Python takes the rest. The split of the DC path into one sweep for each supply did not change the cost of `vl_stbit_1` at tt (0.47 against 0.49 s of ngspice for one sample).

A storage sample of `vl_stbit_1` spends its 0.74 s in three parts. ngspice takes 0.58 s: 0.07 s to load the trimmed hv cards, about 0.2 s for the power-up and release transient, and about 0.3 s for the DC path of 1,169 points. Python takes about 0.16 s, most of it importing numpy. The mismatch check now costs one cache read. The plan's line of 0.7 s is missed by about 0.1 s in CI, held back by the transient, whose 20 ns largest step keeps the IDD average in place, and by the Python start.

## Projection for the first release

Estimates are marked. The other lines scale a measured unit by the plan's counts.

| Unit | Cost | Count | CPU-min | Plan |
|---|---|---|---|---|
| Storage sample of `vl_stbit_1` (0.80 s) and of `vl_welatch_1` (1.1 s) | 0.95 s on average | 2,000 | 31.7 | 23 |
| Storage sample of the TI-ST bit (estimate: two more loops of DC path at 0.3 s each) | 1.4 s | 1,000 | 23.3 | 20 |
| Storage sample of the kit latch | 0.80 s | 200 | 2.7 | 2 |
| Write-time sample | 0.29 s | 1,800 | 8.7 | 12 |
| Critical-charge search (`vl_stbit_1`, `vl_welatch_1` and the kit latch measured, the TI-ST bit estimated as `vl_welatch_1`) | 19.0 s on average | 18 | 5.7 | 12 |
| Retention bisections | 13 s on average | 12, and 3 of the kit latch | 2.8 | 3 |
| Faults (the cut-feedback fault measured, the other three estimated alike) | 0.4 to 0.6 CPU-min | 4 | 1.6 | 4 |
| Characterisation, one latch bit at one corner (`vl_stbit_1` 57 s, `vl_welatch_1` 81 s, the TI-ST bit estimated as `vl_stbit_1`) | 65 s on average | 9 | 9.7 | 15 |
| Characterisation, other cells (estimate) | 5 s | 27 | 2.3 | 5 |
| signoff's drawn checks, logic and arcs, both configurations (estimate: 2.5 times today's) | | | 6.0 | 8 |
| Build, extraction and unit tests | | | 1.0 | 2 |
| Total parallel work | | | 95.5 | 106 |

The serial work measured 131 s in the 2-core run of commit c708f48, most of it the unit tests and signoff's single-job checks. With the block flow (3 minutes, estimated) and more unit tests, it comes to about 5 minutes.

| Machine | Parallel work | Serial work | Projected wall time |
|---|---|---|---|
| 2 cores | 47.8 min | 5 min | 52.8 min |
| 8 cores | 11.9 min | 5 min | 16.9 min |

The projection fits the plan's 106 CPU-minutes of parallel work and its 6 minutes of serial work, and on 2 cores it leaves about 7 minutes under the limit. The storage samples hold it back. `vl_stbit_1` and `vl_welatch_1` together are 8.7 CPU-minutes over their line, 5 of them from the larger `vl_welatch_1`, and the TI-ST sample is estimated 3.3 CPU-minutes over its line. The write line is measured at 0.29 s a sample, 3.3 CPU-minutes under its line, and the latch characterisation runs 5.3 CPU-minutes under its line. The strike line is now measured at 3.7 CPU-minutes for its 13 runs of `vl_stbit_1`, `vl_welatch_1` and the kit latch, and with the TI-ST bit's five runs estimated it comes to 5.7 CPU-minutes, 6.3 under its line.
