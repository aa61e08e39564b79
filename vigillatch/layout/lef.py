# LEF views

from vigillatch import row

# layers that a router can land on
METALS = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}


def site():
    return "\n".join([
        "# HvCoreSite: written by vigillatch.layout.lef from vigillatch/row.py",
        "VERSION 5.7 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        f"SITE {row.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {row.SITE_WIDTH:.3f} BY {row.HEIGHT:.3f} ;",
        f"END {row.SITE_NAME}",
        "",
        "END LIBRARY",
        ""])


def abstract(text, name):
    """Magic's LEF with its pins and obstructions on the routing metals only.

    Magic writes NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete, and GatPoly beside Metal1 in
    ports and obstructions, which no router lands on, so both are dropped."""
    if "MACRO " + name not in text:
        raise ValueError(f"Magic's LEF has no MACRO {name}")
    lines = []
    block = None            # lines of the PORT or OBS being read
    keep = True
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["NOWIREEXTENSIONATPIN"]:
            continue
        if words in (["PORT"], ["OBS"]):
            block = [line]
            keep = True
        elif block is None:
            lines.append(line)
        elif words[:1] == ["LAYER"]:
            keep = words[1] in METALS
            if keep:
                block.append(line)
        elif words[:1] == ["RECT"]:
            if keep:
                block.append(line)
        elif words == ["END"]:
            shapes = [entry for entry in block if entry.split()[:1] == ["RECT"]]
            if block[0].split() == ["PORT"] and not shapes:
                raise ValueError(f"{name}: a port has no shape on {', '.join(sorted(METALS))}")
            if shapes:
                lines += block + [line]
            block = None
        else:
            raise ValueError(f"{name}: unexpected line in a port or obstruction: {line.strip()}")
    if block is not None:
        raise ValueError(f"{name}: a port or obstruction is not closed")
    return "\n".join(lines) + "\n"


def stamp(path, name):
    """Finish a LEF that Magic wrote: routing metals only, and the generator's line on top."""
    text = abstract(path.read_text(), name)
    first = f"# {name}: written by Magic lef write from cells/{name}/{name}.tcl\n"
    path.write_text(first + text)


def read_macro(text):
    """Width and Metal1 pin shapes of a one-macro LEF: (width, {pin: (use, [(x0, y0, x1, y1)])})."""
    width = None
    pins = {}
    pin = None
    layer = None
    macros = 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "MACRO":
                macros += 1
            elif words[0] == "SIZE":
                width = float(words[1])
                if words[2] != "BY" or float(words[3]) <= 0 or width <= 0:
                    raise ValueError
            elif words[0] == "PIN":
                pin = words[1]
                pins[pin] = ["", []]
            elif words[0] == "USE" and pin:
                pins[pin][0] = words[1]
            elif words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT" and pin and layer == "Metal1":
                x0, y0, x1, y1 = (float(value) for value in words[1:5])
                if words[5] != ";" or not (x1 > x0 and y1 > y0):
                    raise ValueError
                pins[pin][1].append((x0, y0, x1, y1))
            elif words[0] == "END" and len(words) > 1 and words[1] == pin:
                pin = None
            elif words[0] == "OBS":
                pin = None
        except (IndexError, ValueError):
            raise ValueError(f"LEF line {number} is not understood: {line.strip()}") from None
    if macros != 1 or width is None:
        raise ValueError(f"LEF holds {macros} macros and {'a' if width else 'no'} SIZE, not one of each")
    if pin is not None:
        raise ValueError(f"LEF pin {pin} is not closed")
    return width, {name: (use, boxes) for name, (use, boxes) in pins.items()}


def _covered(pad, boxes):
    """Whether the union of boxes covers the pad."""
    x0, y0, x1, y1 = pad
    edges = sorted({x0, x1} | {edge for box in boxes for edge in (box[0], box[2]) if x0 < edge < x1})
    for left, right in zip(edges, edges[1:]):
        spans = sorted((max(box[1], y0), min(box[3], y1)) for box in boxes
                       if box[0] <= left + 1e-9 and box[2] >= right - 1e-9 and box[3] > y0 and box[1] < y1)
        reach = y0
        for low, high in spans:
            if low > reach + 1e-9:
                break
            reach = max(reach, high)
        if reach < y1 - 1e-9:
            return False
    return True


def crossing_tracks(boxes, width):
    """Site-centre Metal2 tracks on which a Via1 pad of the kit fits inside the union of boxes."""
    crossed = []
    for x in row.m2_tracks(0.0, width):
        for pad_width, pad_height in (row.VIA1_PAD, row.VIA1_PAD[::-1]):
            pads = [(x - pad_width / 2, box[1], x + pad_width / 2, box[1] + pad_height) for box in boxes]
            if any(_covered(pad, boxes) for pad in pads):
                crossed.append(x)
                break
    return crossed


def track_problems(text):
    """Signal pins of a cell LEF that fewer than PIN_TRACKS site-centre tracks cross."""
    width, pins = read_macro(text)
    problems = []
    for name, (use, boxes) in pins.items():
        if use in ("POWER", "GROUND"):
            continue
        if use != "SIGNAL":
            problems.append(f"pin {name} has use '{use}', not SIGNAL, POWER or GROUND")
            continue
        crossed = crossing_tracks(boxes, width)
        if len(crossed) < row.PIN_TRACKS:
            problems.append(f"pin {name} is crossed by {len(crossed)} tracks {crossed}, not {row.PIN_TRACKS}")
    return problems
