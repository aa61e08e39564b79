# The thick-oxide row

Every vigillatch cell sits in one row, `HvCoreSite`, which `vigillatch/row.py` states. This page explains its height and the edges that every cell must keep. Rule names are those of the kit's KLayout DRC deck, and lengths are in um.

| Parameter | Value | Source |
|---|---|---|
| Site | `HvCoreSite`, 0.48 wide, CLASS CORE, SYMMETRY Y | Metal2 pitch of the kit's technology LEF |
| Height | 7.56 (18 Metal1 tracks of 0.42) | the guarded storage pair below |
| Rails | Metal1, 0.44 wide, centred on the bottom (VSS) and top (VDD) edges | as the kit's cells |
| Pins | Metal1, each holding a Via1_XX pad on a track crossing | Metal1 tracks at 0.42 k, Metal2 tracks at 0.24 + 0.48 k |
| NWell band | 3.28 to 7.995 | NW.e1 above a top-edge tie |
| pSD band | 3.28 to 7.38, across cells whose PMOS reaches their sides | pSD.b between facing rows |
| ThickGateOx | the whole outline, 0.10 past the top and bottom edges | TGO.a over an edge tie |
| Ties | 0.185 inside the top and bottom edges, 0.30 high | pSD.b between facing rows |

## Height

The tallest cell of the first release is the classical Schmitt-trigger bit `vl_stbit_1`, whose NMOS sit inside a contacted p+ ring and whose PMOS sit inside a contacted n+ ring. Its vertical stack sets the height. Gates are contacted on both sides of their Activ inside each ring, because the bit joins gates of one net on poly bars above or below the devices (`vigillatch/cells/stbit.py`). `row.py` states the frame that every bit shares.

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

The logic cells have no ties. `vl_tap_1` (four sites) holds a p+ tie to VSS and an n+ tie to VDD, both 0.62 from its sides, so that it can end a row and still meet NW.e1. Any Activ must lie within 20 of a tie (LU.a and LU.b), so a block places a tap at least every 36.
