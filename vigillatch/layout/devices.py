# Transistor drawing

from vigillatch import row
from vigillatch.layout.placement import rect

KINDS = {
    "nmos": {"diff": "hvndiff", "contact": "hvndc", "length_min": row.NMOS_LENGTH_MIN},
    "pmos": {"diff": "hvpdiff", "contact": "hvpdc", "length_min": row.PMOS_LENGTH_MIN},
}

# Activ from a gate edge to the outer edge of a contact column
CONTACT_REACH = round(row.CONTACT_TO_GATE + row.CONTACT + row.CONTACT_IN_ACTIV, 3)


def fet(placement, kind, gate_x, y, w, l):
    """Draw a one-finger transistor, gate centred on gate_x and Activ from y to y + w.

    The left contact column is the source and the right one the drain. The gate
    poly ends at the endcaps, and the cell draws the poly that joins gates.
    """
    spec = KINDS[kind]
    if l < spec["length_min"] - 1e-9:
        raise ValueError(f"{placement.name}: {kind} length {l} under {spec['length_min']}")
    if w < row.CONTACT + 2 * row.CONTACT_IN_ACTIV - 1e-9:
        raise ValueError(f"{placement.name}: {kind} width {w} cannot hold a contact")
    left = gate_x - l / 2
    right = gate_x + l / 2
    activ = placement.paint(spec["diff"], rect(left - CONTACT_REACH, y, right + CONTACT_REACH, y + w))
    gate = placement.paint("poly", rect(left, y - row.POLY_ENDCAP, right, y + w + row.POLY_ENDCAP))

    columns = {}
    for side, x0 in (("source", activ.x0 + row.CONTACT_IN_ACTIV),
                     ("drain", right + row.CONTACT_TO_GATE)):
        column = rect(x0, y + row.CONTACT_IN_ACTIV, x0 + row.CONTACT, y + w - row.CONTACT_IN_ACTIV)
        columns[side] = placement.paint(spec["contact"], column)
    return {"activ": activ, "gate": gate, **columns}


def poly_contact(placement, x, y):
    """Draw a poly contact cut centred on (x, y) with its poly pad; returns the cut."""
    half = row.CONTACT / 2
    pad = half + row.CONTACT_IN_POLY
    placement.paint("poly", rect(x - pad, y - pad, x + pad, y + pad))
    cut = rect(x - half, y - half, x + half, y + half)
    placement.paint("pc", cut)
    return cut
