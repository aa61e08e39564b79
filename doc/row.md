# The thick-oxide row

Every vigillatch cell sits in one row, `HvCoreSite`, which `vigillatch/row.py` states. This page explains its height and the edges that every cell must keep. Rule names are those of the kit's KLayout DRC deck, and lengths are in um.

| Parameter | Value | Source |
|---|---|---|
| Site | `HvCoreSite`, 0.48 wide, CLASS CORE, SYMMETRY Y | Metal2 pitch of the kit's technology LEF |
| Height | 7.56 (18 Metal1 tracks of 0.42) | the guarded storage pair below |
| Rails | Metal1, 0.44 wide, centred on the bottom (VSS) and top (VDD) edges | as the kit's cells |
| Pins | Metal1, each crossed by two Metal2 tracks at the site centres | OpenROAD's pin access, below |
| NWell band | 3.28 to 7.995 | NW.e1 above a top-edge tie |
| pSD band | 3.28 to 7.38, across cells whose PMOS reaches their sides | pSD.b between facing rows |
| ThickGateOx | the whole outline, 0.10 past the top and bottom edges | TGO.a over an edge tie |
| Ties | 0.185 inside the top and bottom edges, 0.30 high | pSD.b between facing rows |

## Height

The tallest cell of the first release is the classical Schmitt-trigger bit `vl_stbit_1`, whose NMOS sit inside a contacted p+ ring and whose PMOS sit inside a contacted n+ ring. Its vertical stack sets the height. Gates are contacted on both sides of their Activ inside each ring, because the bit joins gates of one net on poly bars above or below the devices (`vigillatch/cells/stbit_1.py`). `row.py` states the frame that every bit shares.

| From | To | Distance | Rules |
|---|---|---|---|
| bottom edge | p+ ring | 0.185 | pSD.b / 2 + pSD.c1, so the ties of facing rows stay apart |
| p+ ring side | | 0.30 | Cnt.a + 2 Cnt.c |
| p+ ring | NMOS Activ | 0.44 | Cnt.e + Cnt.a + Cnt.d + Gat.d, for a gate contact (pSD.c1 + pSD.j1 is 0.43) |
| NMOS Activ | | Wn, at most 0.99 | |
| NMOS Activ | p+ ring | 0.44 | as below the NMOS |
| p+ ring side | | 0.30 | |
| p+ ring | NWell edge | 0.625 | NW.f1, on the 5 nm grid |
| NWell edge | n+ ring | 0.62 | NW.e1 |
| n+ ring side | | 0.30 | |
| n+ ring | PMOS Activ | 0.44 | as for the NMOS (pSD.d1 + pSD.i1 is 0.43) |
| PMOS Activ | | Wp, at most 1.995 | |
| PMOS Activ | n+ ring | 0.44 | |
| n+ ring side | | 0.30 | |
| n+ ring | top edge | 0.185 | as at the bottom |

The sum is 4.575 + Wn + Wp, and the NWell edge at 3.28 splits it so that Wn may reach 0.99 and Wp 1.995. A row of 6.72 would cap Wn + Wp at 2.145, which is below the 3.0 that the sizing sweeps start from, so the row is 7.56.

The rings could instead straddle the rails, as the kit's tapped rails do, which saves 0.67. That only holds if each ring side runs the full cell width with its contacts on inner site boundaries, because the ties of facing rows then either merge or stand a whole number of sites apart. The storage cells may take that form, and the row height does not depend on it.

## Edges that every cell keeps

- NMOS Activ ends at or below 2.66 (NW.d1) and PMOS Activ starts at or above 3.90 (NW.c1).
- Metal1 other than the rails stays 0.09 from the sides, and device Activ 0.105, so that any two cells abut.
- Magic grows pSD around each PMOS gate (pSD.i1) in a cross shape, which leaves pSD.b notches between abutted cells. A cell whose PMOS reaches its sides therefore gets the row's pSD band across its full width in the outline step.
- A cell narrower than 0.86 draws ThickGateOx and NWell 0.24 past both sides (TGO.f, NW.a), as the kit's `sg13g2_fill_1` does.
- Magic grows its own ThickGateOx around an edge tie to 0.86 (TGO.f), 0.01 past TGO.a, so the row's oxide reaches 0.10 past the edges to leave no notch.

## Taps

The logic cells have no ties. `vl_tap_1` (four sites) holds a p+ tie to VSS and an n+ tie to VDD, both 0.62 from its sides, so that it can end a row and still meet NW.e1. Any Activ must lie within 20 of a tie (LU.a and LU.b). A block places `vl_tap_1` at both ends of every row, with at most 15 between neighbouring taps (`TAP_DISTANCE` in `row.py`). The 5 left of LU.b's reach is a margin against single-event latch-up. The block flow places the taps itself, because OpenROAD's `tapcell` cannot meet this rule. Its `-distance D` puts taps 2 D apart in a row, rounded down to whole taps (1.92 wide) and staggered between rows, starts about D into the row and places none at the row ends without an end-cap master (so `-distance 36` placed none at all in a narrow probe block). The only gaps near 15 that it gives are 13.44, too narrow for `vl_welatch_1` (14.40), and 15.36. A tap every 35 sites leaves a gap of 14.88.

signoff's `routed` check does not judge the tap distance. A probe block whose rows had taps only at their ends passed it, because the bits' own guard rings meet LU.b and a tap holds no device for LVS to miss.

## Pin access

Metal2 runs vertically on tracks at the site centres (x = 0.24 + 0.48 k in the cell, which a flipped cell maps onto the same tracks), and a block sets them with `make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48`, because the kit's technology LEF puts them on the site edges. Every signal pin is crossed by at least two of these tracks, and a track counts only where a Via1 pad of the kit (Metal1 of 0.29 by 0.21, either way round) fits inside the pin's Metal1. The layout generators draw the pins so, and `tests/test_lef_tracks.py` checks every committed LEF.

| Cell | Pin | Tracks (x in the cell) |
|---|---|---|
| `vl_inv_1` | A | 0.24, 0.72 |
| | Y | 0.72, 1.20 |
| `vl_stbit_1` | WL | 5.52, 6.00 |
| | BL | 5.52, 6.00 |
| | BL_N | 7.44, 7.92 |
| | Q | 0.24, 2.64 |
| `vl_welatch_1` | D | 11.76, 12.24 |
| | WE | 13.20, 13.68 |
| | Q | 0.24, 0.72 |

Two pins of one cell may share a track at different heights (A and Y of `vl_inv_1`, which has three tracks in all, and WL and BL of `vl_stbit_1`), and the router then takes the other track of one of them.

The LEF abstracts are Magic's `lef write` with two changes that `vigillatch/layout/lef.py` makes. The `NOWIREEXTENSIONATPIN` statement, which LEF 5.6 made obsolete and OpenROAD warns about, is dropped, and so are the GatPoly shapes that Magic puts in ports and obstructions, so that every pin is on Metal1 alone.

## In a routed block

A probe block of 8 `vl_welatch_1`, 8 `vl_stbit_1` and 8 `vl_inv_1`, placed and routed in OpenROAD with the cells drawn before the pin changes above, passed signoff's `routed` check (DRC clean in the kit's deck, 320 devices matched in LVS). Two problems that an earlier probe met in its own LVS did not arise there. signoff flattens the block's GDS, drops every label and labels only the block's pins, so the Metal1 labels of a bit's inner nodes (A, B, XA, XB, YA, YB) never become ports, and the guard checker and the benches keep reading them. It also extracts the block flat, so the two body pins that a tapless `vl_inv_1` shows in a hierarchical extraction never appear. No cell needed a change for the check.
