# Guarded storage frame

from vigillatch import row
from vigillatch.layout import strip
from vigillatch.layout.placement import rect

# gate contact cuts beyond the Activ (bottom edge of each cut)
CUT = row.CONTACT
LOW_BAND = round(row.STORE_NMOS_Y - row.POLY_CONTACT_TO_ACTIV - CUT, 3)     # cut under NMOS
TOP_BAND = round(row.STORE_NMOS_Y + row.STORE_WN_MAX + row.POLY_CONTACT_TO_ACTIV, 3)
PMOS_LOW_BAND = round(row.STORE_PMOS_Y - row.POLY_CONTACT_TO_ACTIV - CUT, 3)
PMOS_TOP_BAND = round(row.STORE_PMOS_Y + row.STORE_WP_MAX + row.POLY_CONTACT_TO_ACTIV, 3)

# Wires beside a contacted column keep M1.b from its endcap, so they sit off the cut rows
BB = 0.62                                          # under the NMOS
TB = 2.155                                         # over the NMOS
TR = round(sum(row.RING_P_HIGH) / 2, 3)            # over the p+ ring
BR = 4.03                                          # over the n+ ring
PB = 4.38                                          # under the PMOS
PT = 6.875                                         # over the PMOS
RING_TAP_P = TR                                    # drains tied to the rings, centred on ring sides
RING_TAP_N = round(sum(row.RING_N_LOW) / 2, 3)
JUMP = 0.54                                        # half height of a poly jumper
RING_GAP = round(row.RING_ACTIV + row.ACTIV_SPACE, 3)    # ring outer side to a device Activ


def track_after(x):
    """First vertical Metal2 track at or right of x."""
    return row.m2_tracks(x, x + row.M2_TRACK_PITCH)[0]


def spot(x, y):
    """A small Metal1 box for a text label."""
    return rect(x - 0.05, y - 0.05, x + 0.05, y + 0.05)


def jumper(cell, x, crossing):
    """Poly under a Metal1 wire that crosses at height crossing, contacted at both ends.

    Returns the heights of the two contacts, where the vertical wire resumes."""
    band = row.CONTACT_IN_POLY
    reach = JUMP - band - CUT / 2
    cell.paint("poly", rect(x - CUT / 2 - band, crossing - JUMP, x + CUT / 2 + band, crossing + JUMP))
    strip.cut(cell, "pc", x, crossing - reach)
    strip.cut(cell, "pc", x, crossing + reach)
    return crossing - reach, crossing + reach


def rings(cell, left, right, busy_low, busy_high):
    """Both guard rings, contacted to their rails except where wires run beside them.

    busy_low and busy_high are the x spans of the wires inside the p+ ring's
    bottom side and the n+ ring's top side."""
    side = row.RING_ACTIV
    for diff, contact, low, high, rail_y, busy in (
            ("hvpsd", "hvpsc", row.RING_P_LOW, row.RING_P_HIGH, 0.0, busy_low),
            ("hvnsd", "hvnsc", row.RING_N_LOW, row.RING_N_HIGH, row.HEIGHT, busy_high)):
        cell.paint(diff, rect(left, low[0], right, low[1]))
        cell.paint(diff, rect(left, high[0], right, high[1]))
        cell.paint(diff, rect(left, low[0], left + side, high[1]))
        cell.paint(diff, rect(right - side, low[0], right, high[1]))

        # contact the rail side where no wire runs inside it
        edge = low if rail_y == 0.0 else high
        inner = row.CONTACT_IN_ACTIV
        for x0, x1 in free(left + inner, right - inner, busy):
            if x1 - x0 < row.CONTACT - 1e-9:
                continue
            cuts = cell.paint(contact, rect(x0, edge[0] + inner, x1, edge[1] - inner))
            if rail_y == 0.0:
                cell.paint("metal1", rect(cuts.x0, rail_y, cuts.x1, cuts.y1 + row.M1_ENDCAP))
            else:
                cell.paint("metal1", rect(cuts.x0, cuts.y0 - row.M1_ENDCAP, cuts.x1, rail_y))


def free(x0, x1, busy):
    """Parts of [x0, x1] that keep M1.b plus a wire's half width from every busy span."""
    keep = row.M1_SPACE + strip.HALF + 0.1
    spans = sorted((a - keep, b + keep) for a, b in busy)
    pieces = []
    start = x0
    for a, b in spans:
        if a > start:
            pieces.append((row.snap(start), row.snap(min(a, x1))))
        start = max(start, b)
    if start < x1:
        pieces.append((row.snap(start), row.snap(x1)))
    return [(a, b) for a, b in pieces if b > a]


def check_sizes(name, sizes, nmos, pmos, strips):
    """Refuse widths that the guarded frame can't hold, or that differ on one shared strip.
    strips maps a strip's name to the size keys that share its Activ."""
    for keys, limit in ((nmos, row.STORE_WN_MAX), (pmos, row.STORE_WP_MAX)):
        for key in keys:
            if sizes[key] > limit + 1e-9:
                raise ValueError(f"{name}: {key} = {sizes[key]} um does not fit the guarded frame ({limit})")
    for strip_name, keys in strips.items():
        if len({sizes[key] for key in keys}) != 1:
            raise ValueError(f"{name}: the {strip_name} strip needs {', '.join(keys)} equal")
