# Diffusion strips and wires

from dataclasses import dataclass, field

from vigillatch import row
from vigillatch.layout.placement import rect

KINDS = {"nmos": ("hvndiff", "hvndc"), "pmos": ("hvpdiff", "hvpdc")}

HALF = row.M1_WIDTH / 2
END = round(row.CONTACT_IN_ACTIV + row.CONTACT + row.CONTACT_TO_GATE, 3)      # 0.34
MIDDLE = round(2 * row.CONTACT_TO_GATE + row.CONTACT, 3)                         # 0.38
FAR = round(END + row.CONTACT + row.M1_SPACE, 3)                                 # 0.68
COLUMN = round(row.CONTACT_TO_GATE + row.CONTACT / 2, 3)                         # gate edge to column centre


@dataclass
class Strip:
    """Positions of one drawn strip: contact columns and gates by name.

    places lists every column in order as (net, x, middle of its contacts), for
    strips that hold one net in two columns."""
    activ: object
    columns: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    places: list = field(default_factory=list)


def strip(cell, kind, x0, y0, width, items, length):
    """Draw a strip of gates in series on one Activ from x0, y0 to y0 + width.

    items alternates diffusions and gates, starting and ending with a diffusion.
    A diffusion is (net, mode) or (net, mode, span), where mode "far" widens an end
    diffusion so that its contact column stands a whole wire pitch away from the gate,
    and span (low, high) contacts only that part of the Activ's height, so that a wire
    can cross the rest. Every gate is (name,).
    """
    diff, contact = KINDS[kind]
    if len(items) % 2 == 0:
        raise ValueError(f"{cell.name}: a strip must start and end with a diffusion")
    drawn = Strip(activ=None)
    x = x0
    count = len(items)
    for position, item in enumerate(items):
        if position % 2 == 1:
            name = item[0]
            centre = x + length / 2
            drawn.gates[name] = centre
            cell.paint("poly", rect(x, y0 - row.POLY_ENDCAP, x + length, y0 + width + row.POLY_ENDCAP))
            x += length
            continue
        net, mode = item[:2]
        low, high = item[2] if len(item) > 2 else (y0, y0 + width)
        if low < y0 - 1e-9 or high > y0 + width + 1e-9 or high - low < row.CONTACT + 2 * row.CONTACT_IN_ACTIV - 1e-9:
            raise ValueError(f"{cell.name}: contacts of {net} from {low} to {high} do not fit "
                             f"one cut inside the Activ from {y0} to {y0 + width}")
        first = position == 0
        last = position == count - 1
        if first or last:
            size = FAR if mode == "far" else END
        else:
            size = MIDDLE
        outer = row.CONTACT_IN_ACTIV + row.CONTACT / 2
        if first:
            centre = x0 + outer
        elif last:
            centre = x + size - outer
        else:
            centre = x + COLUMN
        drawn.columns[net] = centre
        drawn.places.append((net, centre, (low + high) / 2))
        cell.paint(contact, rect(centre - row.CONTACT / 2, low + row.CONTACT_IN_ACTIV,
                                 centre + row.CONTACT / 2, high - row.CONTACT_IN_ACTIV))
        reach = row.CONTACT_IN_ACTIV - row.M1_ENDCAP
        cell.paint("metal1", rect(centre - row.CONTACT / 2, low + reach, centre + row.CONTACT / 2, high - reach))
        x += size
    drawn.activ = cell.paint(diff, rect(x0, y0, x, y0 + width))
    return drawn


def cut(cell, layer, x, y):
    """A contact cut centred on (x, y) with Metal1 past its top and bottom (M1.c1)."""
    half = row.CONTACT / 2
    box = rect(x - half, y - half, x + half, y + half)
    cell.paint(layer, box)
    cell.paint("metal1", rect(x - half, y - half - row.M1_ENDCAP, x + half, y + half + row.M1_ENDCAP))
    return box


def gate_contact(cell, x, cut_bottom, gate_end, length):
    """Contact a gate of this length at x beyond its Activ, extending its poly from gate_end."""
    centre = cut_bottom + row.CONTACT / 2
    low = min(gate_end, cut_bottom - row.CONTACT_IN_POLY)
    high = max(gate_end, cut_bottom + row.CONTACT + row.CONTACT_IN_POLY)
    half = max(length, row.CONTACT + 2 * row.CONTACT_IN_POLY) / 2
    cell.paint("poly", rect(x - half, low, x + half, high))
    return cut(cell, "pc", x, centre)


def join_gates(cell, xs, length, activ_edge, band_low, band_high):
    """Join gates with a poly bar in the band beyond their Activ edge."""
    half = length / 2
    for x in xs:
        cell.paint("poly", rect(x - half, min(activ_edge, band_low), x + half, max(activ_edge, band_high)))
    return cell.paint("poly", rect(min(xs) - half, band_low, max(xs) + half, band_high))


def wire(cell, points, width=row.M1_WIDTH):
    """Metal1 along a Manhattan path of (x, y) centre points."""
    half = width / 2
    boxes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"{cell.name}: wire step {(xa, ya)} to {(xb, yb)} is not Manhattan")
        boxes.append(cell.paint("metal1", rect(min(xa, xb) - half, min(ya, yb) - half,
                                               max(xa, xb) + half, max(ya, yb) + half)))
    return boxes
