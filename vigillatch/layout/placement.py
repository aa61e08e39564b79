# Cell placement

from dataclasses import dataclass, field

from vigillatch import row

# Magic layer names that the generators may paint
LAYERS = {
    "hvndiff", "hvpdiff", "hvpsd", "hvnsd", "poly",
    "hvndc", "hvpdc", "hvpsc", "hvnsc", "pc",
    "metal1", "via1", "metal2", "nwell",
}


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if not (self.x1 > self.x0 and self.y1 > self.y0):
            raise ValueError(f"empty or inverted rectangle {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not row.on_grid(value):
                raise ValueError(f"{self} is off the {row.GRID} um grid")


def rect(x0, y0, x1, y1):
    """A rectangle snapped to the layout grid."""
    return Rect(row.snap(x0), row.snap(y0), row.snap(x1), row.snap(y1))


@dataclass(frozen=True)
class Pin:
    name: str
    box: Rect
    direction: str
    use: str = "signal"
    layer: str = row.PIN_LAYER
    extra: tuple = ()           # more Metal1 of the pin's net that carries a track crossing


@dataclass
class Placement:
    name: str
    sites: int
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    psd_band: bool = False

    @property
    def width(self):
        return round(self.sites * row.SITE_WIDTH, 3)

    @property
    def outline(self):
        return Rect(0.0, 0.0, self.width, row.HEIGHT)

    def paint(self, layer, box):
        if layer not in LAYERS:
            raise ValueError(f"{self.name}: unknown layer {layer}")
        self.shapes.append((layer, box))
        return box

    def pin(self, name, box, direction, use="signal", extra=()):
        for shape in (box, *extra):
            self.shapes.append((row.PIN_LAYER, shape))
        self.pins.append(Pin(name, box, direction, use, extra=tuple(extra)))
        return box

    def label(self, name, box):
        """Name an inner net with a Metal1 text label that is no port."""
        self.labels.append((name, box))
        return box

    def draw_rails(self):
        """Draw VSS and VDD rails across the cell as abutment pins."""
        self.pin("VDD", Rect(0.0, row.snap(row.VDD_RAIL[0]), self.width, row.snap(row.VDD_RAIL[1])),
                 "inout", "power")
        self.pin("VSS", Rect(0.0, row.snap(row.VSS_RAIL[0]), self.width, row.snap(row.VSS_RAIL[1])),
                 "inout", "ground")

    def draw_tie(self, kind, x0, x1):
        """Draw a contacted tie from x0 to x1, just inside the bottom (p+) or top (n+)
        edge, with Metal1 to its rail."""
        diff, contact = {"p": ("hvpsd", "hvpsc"), "n": ("hvnsd", "hvnsc")}[kind]
        if kind == "p":
            y0 = row.TIE_INSET
        else:
            y0 = row.HEIGHT - row.TIE_INSET - row.TIE_HEIGHT
        y1 = y0 + row.TIE_HEIGHT
        inner = row.CONTACT_IN_ACTIV
        self.paint(diff, rect(x0, y0, x1, y1))
        cuts = self.paint(contact, rect(x0 + inner, y0 + inner, x1 - inner, y1 - inner))
        if kind == "p":
            self.paint("metal1", rect(cuts.x0, 0.0, cuts.x1, cuts.y1 + row.M1_ENDCAP))
        else:
            self.paint("metal1", rect(cuts.x0, cuts.y0 - row.M1_ENDCAP, cuts.x1, row.HEIGHT))
        return cuts

    def draw_nwell(self):
        """Draw the row's NWell band over the whole cell width."""
        self.paint("nwell", Rect(0.0, row.NWELL_BOTTOM, self.width, row.NWELL_TOP))


def access_points(box):
    """Track crossings where a Via1 pad fits inside a pin."""
    pad_width, pad_height = row.VIA1_PAD
    points = []
    for x in row.m2_tracks(box.x0, box.x1):
        for y in row.m1_tracks(box.y0, box.y1):
            for width, height in ((pad_width, pad_height), (pad_height, pad_width)):
                if (box.x0 <= x - width / 2 + 1e-9 and x + width / 2 <= box.x1 + 1e-9
                        and box.y0 <= y - height / 2 + 1e-9 and y + height / 2 <= box.y1 + 1e-9):
                    points.append((x, y))
                    break
    return points


def pin_tracks(pin):
    """Metal2 tracks that cross a pin where a Via1 pad fits."""
    return sorted({x for box in (pin.box, *pin.extra) for x, _ in access_points(box)})


def check(placement):
    """Problems of a placement against the row statement; an empty list is clean."""
    problems = []
    width = placement.width
    name = placement.name

    # rails at the edges
    rails = {"VSS": Rect(0.0, row.snap(row.VSS_RAIL[0]), width, row.snap(row.VSS_RAIL[1])),
             "VDD": Rect(0.0, row.snap(row.VDD_RAIL[0]), width, row.snap(row.VDD_RAIL[1]))}
    pins = {pin.name: pin for pin in placement.pins}
    for rail, box in rails.items():
        if rail not in pins:
            problems.append(f"{name}: no {rail} rail")
        elif pins[rail].box != box:
            problems.append(f"{name}: {rail} rail {pins[rail].box} is not {box}")

    # signal pins on tracks
    for pin in placement.pins:
        if pin.name in rails:
            continue
        if pin.layer != row.PIN_LAYER:
            problems.append(f"{name}: pin {pin.name} is not on {row.PIN_LAYER}")
        crossed = pin_tracks(pin)
        if len(crossed) < row.PIN_TRACKS:
            problems.append(f"{name}: pin {pin.name} {pin.box} holds a Via1 pad on {len(crossed)} "
                            f"Metal2 tracks {crossed}, not {row.PIN_TRACKS}")

    # inner shapes clear of the sides
    for layer, box in placement.shapes:
        if layer == "metal1" and box not in rails.values():
            if box.x0 < row.SIDE_KEEPOUT - 1e-9 or box.x1 > width - row.SIDE_KEEPOUT + 1e-9:
                problems.append(f"{name}: Metal1 {box} is within {row.SIDE_KEEPOUT} um of a side")
        if layer in ("hvndiff", "hvpdiff"):
            if box.x0 < row.ACTIV_SPACE / 2 - 1e-9 or box.x1 > width - row.ACTIV_SPACE / 2 + 1e-9:
                problems.append(f"{name}: {layer} {box} is within half of Act.b of a side")
        if layer == "hvndiff" and box.y1 > row.NMOS_TOP_MAX + 1e-9:
            problems.append(f"{name}: NMOS Activ {box} reaches above {row.NMOS_TOP_MAX} (NW.d1)")
        if layer == "hvpdiff" and box.y0 < row.PMOS_BOTTOM_MIN - 1e-9:
            problems.append(f"{name}: PMOS Activ {box} reaches below {row.PMOS_BOTTOM_MIN} (NW.c1)")
    return problems
