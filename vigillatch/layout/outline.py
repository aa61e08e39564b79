# Thick-oxide outline step

import klayout.db as kdb

from vigillatch import row

THICK_GATE_OX, NWELL, PSD = row.THICK_GATE_OX, row.NWELL, row.PSD


def outline_boxes(width):
    """ThickGateOx and extra NWell for a cell of this width, in um."""
    if width <= 0:
        raise ValueError(f"cell width {width} is not positive")
    overhang = row.THICK_OXIDE_OVERHANG
    oxide = [0.0, -overhang, width, row.HEIGHT + overhang]
    nwell = None
    if width < row.THICK_OXIDE_NARROW:
        oxide[0] -= row.NARROW_EXTENSION
        oxide[2] += row.NARROW_EXTENSION
        nwell = [-row.NARROW_EXTENSION, row.NWELL_BOTTOM,
                 width + row.NARROW_EXTENSION, row.NWELL_TOP]
    return tuple(oxide), (tuple(nwell) if nwell else None)


def apply(gds, name, width, psd_band=False):
    """Add the full-outline ThickGateOx (and a narrow cell's NWell) to a GDS in place.

    With psd_band, the row's pSD band is drawn across the cell too, so that
    abutted PMOS regions merge instead of leaving pSD notches.
    """
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds}: not a readable GDS ({error})") from error
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {name}")
    oxide, nwell = outline_boxes(width)
    cell.shapes(layout.layer(*THICK_GATE_OX)).insert(kdb.DBox(*oxide))
    if nwell:
        cell.shapes(layout.layer(*NWELL)).insert(kdb.DBox(*nwell))
    if psd_band:
        cell.shapes(layout.layer(*PSD)).insert(kdb.DBox(0.0, row.PSD_BAND[0], width, row.PSD_BAND[1]))
    layout.write(str(gds))
    return oxide, nwell
