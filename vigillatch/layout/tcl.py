# Magic Tcl writer

from vigillatch import row

PORT_CLASS = {"input": "input", "output": "output", "inout": "inout"}


def internal(value):
    """A length in um as Magic internal units."""
    units = value / row.GRID
    if abs(units - round(units)) > 1e-6:
        raise ValueError(f"{value} um is off the {row.GRID} um grid")
    return int(round(units))


def box(rect):
    return f"box values {internal(rect.x0)} {internal(rect.y0)} {internal(rect.x1)} {internal(rect.y1)}"


def write(placement):
    """Return the Magic script that draws a placement and writes .mag, GDS and LEF.

    Paths are relative, because Magic runs in the build folder and the
    committed copy must equal the rebuilt one.
    """
    name = placement.name
    if not placement.shapes:
        raise ValueError(f"{name}: nothing to draw")
    lines = [f"# {name} layout: written by vigillatch.layout.tcl from vigillatch/cells",
             "drc off",
             "units internal",
             "snap internal",
             f"load {name} -silent",
             "",
             "# paint shapes"]
    for layer, rect in placement.shapes:
        lines += [box(rect), f"paint {layer}"]

    lines += ["", "# label ports"]
    for index, pin in enumerate(placement.pins, start=1):
        lines += [box(pin.box),
                  f"label {pin.name} c {pin.layer}",
                  f"port make {index}",
                  f"port class {PORT_CLASS[pin.direction]}",
                  f"port use {pin.use}"]
        if pin.use in ("power", "ground"):
            lines.append("port shape abutment")

    if placement.labels:
        lines += ["", "# label inner nets"]
        for net, spot in placement.labels:
            lines += [box(spot), f"label {net} c metal1"]

    outline = placement.outline
    lines += ["",
              "# set abstract",
              f"property FIXED_BBOX \"{internal(outline.x0)} {internal(outline.y0)} "
              f"{internal(outline.x1)} {internal(outline.y1)}\"",
              "property LEFclass CORE",
              f"property LEFsite {row.SITE_NAME}",
              "property LEFsymmetry \"X Y\"",
              "",
              "# write views",
              "cd mag",
              f"save {name}",
              "cd ..",
              f"gds write gds/{name}.gds",
              f"lef write lef/{name}.lef -toplayer",
              "quit -noprompt",
              ""]
    return "\n".join(lines)
