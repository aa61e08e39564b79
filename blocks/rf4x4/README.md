# rf4x4 register file

The block holds 4 words of 4 bits, and every bit drives its own output. Words 0 and 1 are `vl_welatch_1` bits, each word written by its own WE while D carries the data. Words 2 and 3 are `vl_stbit_1` bits on column bit lines, each word written by its own WL. Each column's BL_N is D through one `vl_inv_1`, and BL is BL_N through a second one.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| D | input | 4 | write data |
| WE | input | 2 | write enables of words 0 and 1 |
| WL | input | 2 | word lines of words 2 and 3 |
| Q | output | 16 | stored bits, word w bit b at Q[4w + b] |

## Building

Build the library first (`make cells library`), then run these from the project's root:

```
openroad -no_init -exit blocks/rf4x4/flow.tcl
.venv/bin/python -m vigillatch.taps build/rf4x4/rf4x4.def
$PYTHON_EXE blocks/rf4x4/stream.py
```

The flow writes `build/rf4x4/rf4x4.odb`, `rf4x4.def` and the routed netlist `rf4x4_final.v`, and stops on any routing violation. The stream step writes `build/rf4x4/rf4x4.gds`, with the cells' GDS from `build/gds/` in place of their LEF abstracts. signoff's `routed` check reads the ODB and the GDS.

## Floorplan

The core has 5 rows of 179 sites, and the die adds 10 sites on each side and one row above and below, so every track grid starts on the die origin. Metal2 tracks sit at the site centres (x = 0.24 + 0.48k), and the other layers take their tracks from the kit's technology LEF.

The flow places its own taps, one at each end of every row and one every 35 sites between, which leaves 14.88 um between neighbouring taps. A `vl_welatch_1` (14.40 um) fits between two taps. OpenROAD's `tapcell` can't give that spacing. Its pitch inside a row is twice `-distance`, rounded down to a multiple of the tap's own width (1.92 um), in rows that alternate their offset, with the distance itself in the core's top and bottom rows. It puts no tap at a row's ends unless an end cap is named, and its first tap stands one pitch in (half a pitch in an unflipped inner row), so a row shorter than that gets none. The nearest pitches it offers leave 13.44 or 15.36 um between taps.

The supply grid has the Metal1 rails of the rows and vertical Metal4 straps (1.2 um wide, a pair every 16.8 um), which are also the block's VDD and VSS pins. Signals route on Metal2 to Metal5. After the fill cells are placed, `global_connect` runs again to join their rails.
