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
