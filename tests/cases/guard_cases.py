# Guard checker layouts

import random

import klayout.db as db

from vigillatch.row import ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD
from vigillatch.row import METAL1_TEXT as METAL1_LABEL
from vigillatch.row import THICK_GATE_OX as THICK_OXIDE

CELL = "gd_bit"
HALVES = (("A", "YA"), ("B", "YB"))

# sizes in um
SOURCE_DRAIN = 0.40
LENGTH = 0.45
WIDTH = 1.00
POLY_ENDCAP = 0.20
CONTACT = 0.16
PAD = 0.30
RING_WIDTH = 0.30
RING_MARGIN = 0.60
RING_TO_NWELL = 0.62
GAP = 0.50


def nm(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def centred(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Sketch:
    """One top cell with a handful of drawing helpers."""

    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.rings = self.top

    def shapes(self, layer, cell=None):
        index = self.layout.layer(db.LayerInfo(*layer))
        return (cell or self.top).shapes(index)

    def label(self, text, x, y):
        self.shapes(METAL1_LABEL).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))

    def pad(self, x, y, contact=True, cell=None):
        if contact:
            self.shapes(CONT, cell).insert(centred(x, y, CONTACT))
        self.shapes(METAL1, cell).insert(centred(x, y, PAD))

    def transistor(self, x, y, nodes):
        """Activ crossed by GatPoly, with a labelled pad on each named diffusion."""
        right = x + 2 * SOURCE_DRAIN + LENGTH
        self.shapes(ACTIV).insert(box(x, y, right, y + WIDTH))
        self.shapes(GATPOLY).insert(box(x + SOURCE_DRAIN, y - POLY_ENDCAP,
                                        x + SOURCE_DRAIN + LENGTH, y + WIDTH + POLY_ENDCAP))
        for side, name in zip((x + SOURCE_DRAIN / 2, right - SOURCE_DRAIN / 2), nodes):
            if name:
                self.pad(side, y + WIDTH / 2)
                self.label(name, side, y + WIDTH / 2)
        return box(x, y - POLY_ENDCAP, right, y + WIDTH + POLY_ENDCAP)

    def ring(self, inner, gap, contact, supply, label):
        """Contacted ring Activ around inner, returned with its outer box."""
        outer = inner.enlarged(nm(RING_WIDTH), nm(RING_WIDTH))
        activ = db.Region(outer) - db.Region(inner)
        if gap:
            middle = inner.center().x
            activ -= db.Region(db.Box(middle - nm(GAP / 2), outer.bottom,
                                      middle + nm(GAP / 2), inner.bottom))
        self.shapes(ACTIV, self.rings).insert(activ)

        # contact on the left bar, supply label on it or on a loose pad
        x = (outer.left + inner.left) / 2000
        y = inner.center().y / 1000
        self.pad(x, y, contact, self.rings)
        if supply:
            self.label(label, x, y)
        else:
            self.pad(x - 1.0, y, contact=False)
            self.label(label, x - 1.0, y)
        return outer


def bounds(boxes):
    total = db.Box()
    for each in boxes:
        total += each
    return total


def draw_bit(path, cell=CELL, nmos_spacing=2.5, pmos_spacing=2.5, nmos_rise=0.0,
             p_gap=False, n_gap=False, p_contact=True, n_contact=True,
             p_supply=True, n_supply=True, missing=(), islands=(), ring_cell=False):
    """Two NMOS in a p+ ring and two PMOS in an n+ ring, storage nodes A, B, YA and YB.

    The facing diffusions A to B are nmos_spacing apart, YA to YB pmos_spacing.
    """
    sketch = Sketch(cell)
    if ring_cell:
        sketch.rings = sketch.layout.create_cell(cell + "_rings")
        sketch.top.insert(db.CellInstArray(sketch.rings.cell_index(), db.Trans()))

    def named(*nodes):
        return [None if node in missing else node for node in nodes]

    # NMOS pair and p+ ring
    step = 2 * SOURCE_DRAIN + LENGTH
    nmos = [sketch.transistor(0.0, 1.0, named(None, "A")),
            sketch.transistor(step + nmos_spacing, 1.0 + nmos_rise, named("B", None))]
    p_inner = bounds(nmos).enlarged(nm(RING_MARGIN), nm(RING_MARGIN))
    p_outer = sketch.ring(p_inner, p_gap, p_contact, p_supply, "VSS")
    psd = db.Region(p_outer.enlarged(100, 100)) - db.Region(p_inner.enlarged(-100, -100))
    sketch.shapes(PSD, sketch.rings).insert(psd)

    # PMOS pair in the NWell, n+ ring
    nwell_bottom = p_outer.top / 1000 + RING_TO_NWELL
    pmos_y = nwell_bottom + 0.4 + RING_WIDTH + RING_MARGIN + POLY_ENDCAP
    pmos = [sketch.transistor(0.0, pmos_y, named(None, "YA")),
            sketch.transistor(step + pmos_spacing, pmos_y, named("YB", None))]
    n_inner = bounds(pmos).enlarged(nm(RING_MARGIN), nm(RING_MARGIN))
    n_outer = sketch.ring(n_inner, n_gap, n_contact, n_supply, "VDD")
    sketch.shapes(PSD).insert(bounds(pmos).enlarged(nm(0.3), 0))
    sketch.shapes(NWELL).insert(n_outer.enlarged(nm(0.4), nm(0.4)))

    # labels on Metal1 with no diffusion
    for number, name in enumerate(islands):
        x = p_outer.right / 1000 + 1.0 + number
        sketch.pad(x, 1.5, contact=False)
        sketch.label(name, x, 1.5)

    sketch.shapes(THICK_OXIDE).insert(bounds([p_outer, n_outer]).enlarged(nm(1.0), nm(1.0)))
    sketch.layout.write(str(path))
    return path


def write_garbled(path, size=4096):
    """Random bytes under a GDS name, from a fixed seed."""
    path.write_bytes(random.Random(1).randbytes(size))
    return path


def write_truncated(path):
    """A GDS cut off after its first quarter."""
    draw_bit(path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 4])
    return path
