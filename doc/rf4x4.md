# rf4x4, the 4 by 4 configuration register

`blocks/rf4x4/` holds a register of 4 words of 4 bits, built as the users build their configuration registers: every bit's Q is an output of the block that would drive a trim DAC or a mask directly. Words 0 and 1 are `vl_welatch_1` bits, each word written by its own WE from the shared data bus D. Words 2 and 3 are `vl_stbit_1` bits on column bit lines, each word written by its own WL. Each column's BL_N is D through one `vl_inv_1`, and BL is BL_N through a second one. The read-back port, the stronger drivers, the tie cells and the TI-ST word join the block as those cells are built.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| D | input | 4 | write data |
| WE | input | 2 | write enables of words 0 and 1 |
| WL | input | 2 | word lines of words 2 and 3 |
| Q | output | 16 | stored bits, word w bit b at Q[4w + b] |

At most one of WE and WL may be high at a time. A word is written while its enable is high and holds when it falls, so D must be valid for the setup time before the falling edge and for the hold time after it.

## Building

`make block` builds the library, then places and routes the block with `blocks/rf4x4/flow.tcl` in OpenROAD, checks the tap gaps of the placed DEF with `python -m vigillatch.taps` and streams `build/rf4x4/rf4x4.gds` from the DEF with the cells' GDS merged in (`blocks/rf4x4/stream.py`, KLayout). `make test` runs it before `signoff run`, whose `routed` check reads `build/rf4x4/rf4x4.odb` and the GDS. The flow stops on any routing violation.

## Floorplan

The core has 5 rows of 179 sites (85.92 by 37.80 um), and the die adds 10 sites on each side and one row above and below (95.52 by 52.92 um), so every track grid starts on the die origin. Metal2 tracks sit at the site centres, and the other layers take their tracks from the kit's technology LEF.

The flow places its own taps, one at each end of every row and one every 35 sites between, which leaves 14.88 um between neighbouring taps (`doc/row.md`, Taps). `vigillatch.taps` fails the build when a row has no tap at an end or two taps more than 15 um apart, because signoff's `routed` check does not judge this distance.

The supply grid has the Metal1 rails of the rows and vertical Metal4 straps (1.2 um wide, a pair every 16.8 um), which are also the block's VDD and VSS pins. Straps on Metal2 made detailed placement fail in a probe. Signals route on Metal2 to Metal5, and pins are placed on Metal2 and Metal3. After the fill cells are placed, `global_connect` runs again to join their rails.

## Testbench

`make blocksim` compiles `blocks/rf4x4/tb_rf4x4.v` with the block and the committed cell models in Icarus Verilog (`-gspecify`) and runs it, and needs no build. The unit tests run the same bench (`tests/test_rf4x4_bench.py`). The bench makes 40 writes (a different value in every word, their inverses, then a walking one and a walking zero through every word) and after each write checks all four words, so a write into the wrong word fails too. An unknown or wrong bit, or two enables high at once, fails it. D is set 2 ns before the enable rises and the enable is high for 2 ns, far above the 582 ps that the array words need from D to the falling WL (two `vl_inv_1` delays and the setup of BL) and the 379 ps least pulse of `vl_welatch_1`. The last line is `rf4x4 testbench: PASS` or `rf4x4 testbench: FAIL (N errors)`, and vvp exits with 1 on a failure.

The `rf4x4_columns_swapped` fault swaps data columns 1 and 2 in a copy of `rf4x4.v` (`tests/faults/rf4x4_columns_swapped.patch`), and the bench must then fail.

## Results

The figures come from `make block` at commit 72e44d1, and the DRC and LVS results from signoff's `routed` check in the clean-clone `.ci/run` of that commit.

| Figure | Value |
|---|---|
| Die | 95.52 by 52.92 um (5,055 um2) |
| Core | 85.92 by 37.80 um (3,248 um2), 5 rows of 179 sites |
| Cells | 8 `vl_welatch_1`, 8 `vl_stbit_1`, 8 `vl_inv_1`, 30 `vl_tap_1`, 142 `vl_fill_2`, 19 `vl_fill_1` |
| Utilisation | 52.7% of the core in logic and bits (1,713 um2), 66.1% with the taps (2,148 um2), the rest fill |
| Wire length | 1,216 um (686 um on Metal2, 530 um on Metal3) |
| Detailed routing | 0 violations |
| Largest tap gap | 14.88 um in every row |
| `routed`, DRC | no violation in the kit's KLayout deck |
| `routed`, LVS | 320 devices match |

Utilisation counts the cells' areas from their LEF sizes (`vl_stbit_1` 94.35, `vl_welatch_1` 108.86, `vl_inv_1` 10.89 and `vl_tap_1` 14.52 um2).

## Timing

`blocks/rf4x4/rf4x4.sdc` states the write timing that a configuration interface must meet. Each enable is a clock of its own, high for 2 ns in a 100 ns period, and D must be valid 3 ns before the falling enable and held 1 ns after it, with 0.2 ns input transitions and 20 fF on each Q. OpenROAD extracts the routed parasitics with the OpenRCX rules of the kit's platform in ORFS, and OpenSTA times the routed netlist with them at tt, ss and ff (`python -m vigillatch.blocktiming`, run by `make block`). `doc/rf4x4_timing.md` gives every enable's figures.

| Corner | Worst setup slack (ns) | Worst hold slack (ns) | Worst pulse-width slack (ns) |
|---|---|---|---|
| tt | 2.587, word1_bit3/D | 1.202, word0_bit0/D | 1.621, WE |
| ss | 2.361, word1_bit3/D | 1.288, word0_bit0/D | 1.395, WE |
| ff | 2.674, word2_bit2/BL | 1.149, word0_bit0/D | 1.732, WE |

No path fails at any corner. The rules hold a single process corner, so one SPEF serves all three corners. OpenSTA measures a latch's setup to the opening edge of its enable, so the report adds back the borrow that is left to give the slack against the falling edge, and a unit test checks the tt figure of word0_bit0/D against the Liberty setup table by hand (2.590 ns).

## Cost

The flow takes about 3 CPU-s, the tap check, the stream and the three timing runs under 1 s together, and signoff's `routed` check about 13 CPU-s (`doc/budget.md`).
