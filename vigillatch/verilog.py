# Verilog models from Liberty

import argparse
import pathlib
import re
import sys

from vigillatch import cells
from vigillatch.characterise import corners
from vigillatch.reader import read_library, unquote

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNER = "tt"
DELAY_POINT = (3, 3)            # index_1 and index_2 positions of the specify delays
CONSTRAINT_POINT = (1, 1)       # index_1 and index_2 positions of the setup and hold limits
EDGES = {"rising": "posedge", "falling": "negedge"}
DATA_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
OTHER_EDGE = {"posedge": "negedge", "negedge": "posedge"}
SUPPLIES = ("VDD", "VSS")


def picoseconds(value):
    """A time in ns as whole ps. Yosys turns every real number of a specify block into a string
    parameter and warns, so the models count in ps."""
    return round(value * 1000)


def table_value(group, name, point=DELAY_POINT):
    """Entry of a timing table at the given index positions, with its index values."""
    table = group.get_group(name)
    if table is None:
        raise ValueError(f"timing group of {unquote(group['related_pin'])} has no {name}")
    values = table.get_array("values")
    first = table.get_array("index_1")[0]
    second = table.get_array("index_2")[0]
    i, j = point
    return float(values[i][j]), float(first[i]), float(second[j])


def pulse_value(group, position=CONSTRAINT_POINT[0]):
    """Least high pulse of a one-dimensional min_pulse_width table, with its slew."""
    table = group.get_group("rise_constraint")
    if table is None:
        raise ValueError(f"pulse width of {unquote(group['related_pin'])} has no rise_constraint")
    values = table.get_array("values")
    slews = table.get_array("index_1")[0]
    if len(values) != 1 or len(values[0]) != len(slews):
        raise ValueError(f"pulse width of {unquote(group['related_pin'])} is not one row over its slews")
    return float(values[0][position]), float(slews[position])


def expression(function):
    """A Liberty function as a Verilog expression."""
    text = unquote(function)
    if not re.fullmatch(r"[\w\s!&|^()]+", text):
        raise ValueError(f"function '{text}' uses an operator that the generator does not map")
    return text.replace("!", "~")


def latch_lines(cell, name):
    """A level-sensitive store for the cell's latch group, with its state, enable and data names."""
    groups = cell.get_groups("latch")
    if not groups:
        return [], None
    if len(groups) > 1:
        raise ValueError(f"{name}: the generator maps one latch group, not {len(groups)}")
    group = groups[0]
    state = unquote(group.args[0])
    enable, data = group["enable"], group["data_in"]
    if enable is None or data is None:
        raise ValueError(f"{name}: latch group without enable or data_in")
    enable, data = expression(enable), expression(data)
    lines = [f"  reg {state};", "  always @*", f"    if ({enable}) {state} = {data};"]
    return lines, (state, data)


def header_lines(name, order, supplies):
    """Module line and port declarations, with the supplies only under USE_POWER_PINS."""
    lines = [f"module {name} ({', '.join(order)}",
             "`ifdef USE_POWER_PINS",
             f"  {', ' if order else ''}{', '.join(supplies)}",
             "`endif",
             "  );"]
    return lines, ["`ifdef USE_POWER_PINS"] + [f"  inout {supply};" for supply in supplies] + ["`endif"]


def guard_lines(state, checks, width):
    """Body lines that make the state unknown on a short enable pulse, a data edge inside the setup
    before the closing enable edge, or one inside a positive hold after it."""
    closing = {(edge, related) for edge, related, _, _ in checks}
    if width:
        closing.add((OTHER_EDGE[width[0]], width[1]))
    if len(closing) > 1:
        raise ValueError(f"timing checks close on {sorted(closing)}, not on one enable edge")
    if not closing:
        return []
    edge, enable = closing.pop()

    times = []
    lines = [f"  always @(notifier) {state} = 1'bx;"]
    late = []
    if width:
        times.append("opened")
        lines.append(f"  always @({width[0]} {enable}) opened = $realtime;")
        late.append(f"$realtime - opened < {width[2]}")
    if checks:
        times.append("settled")
        lines += [f"  always @({data_edge} {pin}) settled = $realtime + {values['setup']};"
                  for (_, _, data_edge, pin), values in checks.items()]
        late.append("$realtime < settled")
    held = [(data_edge, pin, values["hold"])
            for (_, _, data_edge, pin), values in checks.items() if values["hold"] > 0]
    if held:
        times.append("closed")
        lines.append(f"  always @({edge} {enable}) closed = $realtime;")
        lines += [f"  always @({data_edge} {pin}) if ($realtime - closed < {hold}) {state} = 1'bx;"
                  for data_edge, pin, hold in held]
    lines += [f"  always @({edge} {enable})", f"    if ({' || '.join(late)}) {state} = 1'bx;"]
    return ["`ifndef YOSYS",
            f"  // Icarus 13 ignores timing checks, so these lines make {state} unknown after a short "
            f"{enable} pulse or late data",
            "  reg notifier;",
            f"  realtime {', '.join(times)};"] + lines + ["`endif"]


def module(name, library, order, supplies=SUPPLIES):
    """Verilog of one cell; order lists its signal pins as in the schematic."""
    cell = library.get_group("cell", name)
    if cell is None:
        raise ValueError(f"{name} is not in the Liberty")
    pins = {unquote(pin.args[0]): pin for pin in cell.get_groups("pin")}
    if sorted(pins) != sorted(order):
        raise ValueError(f"{name}: Liberty pins {sorted(pins)} are not the schematic's {sorted(order)}")

    head, supply_lines = header_lines(name, order, supplies)
    lines = ["`timescale 1ps/1ps", "`celldefine"] + head
    for pin in order:
        lines.append(f"  {unquote(pins[pin]['direction'])} {pin};")
    lines += supply_lines
    store, storage = latch_lines(cell, name)
    lines += store
    for pin in order:
        if unquote(pins[pin]["direction"]) == "output":
            lines.append(f"  assign {pin} = {expression(pins[pin]['function'])};")

    # read the arcs, checks and pulse width
    paths = []
    checks = {}
    width = None
    point = None
    limits = None
    for pin in order:
        for timing in pins[pin].get_groups("timing"):
            related = unquote(timing["related_pin"])
            kind = unquote(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
            if kind == "combinational":
                rise, slew, load = table_value(timing, "cell_rise")
                fall, _, _ = table_value(timing, "cell_fall")
                condition = f"if ({expression(timing['when'])}) " if timing["when"] is not None else ""
                paths.append(f"    {condition}({related} => {pin}) = "
                             f"({picoseconds(rise)}, {picoseconds(fall)});")
                point = (slew, load)
            elif kind in ("rising_edge", "falling_edge") and storage:
                state, data = storage
                if unquote(pins[pin]["function"]) != state:
                    raise ValueError(f"{name}: {pin} is not the latch state {state}")
                rise, slew, load = table_value(timing, "cell_rise")
                fall, _, _ = table_value(timing, "cell_fall")
                edge = EDGES[kind.split("_")[0]]
                paths.append(f"    ({edge} {related} => ({pin} +: {data})) = "
                             f"({picoseconds(rise)}, {picoseconds(fall)});")
                point = (slew, load)
            elif re.fullmatch(r"(setup|hold)_(rising|falling)", kind):
                check, edge = kind.split("_")
                for table, data_edge in DATA_EDGES.items():
                    value, data_slew, enable_slew = table_value(timing, table, CONSTRAINT_POINT)
                    key = (EDGES[edge], related, data_edge, pin)
                    checks.setdefault(key, {})[check] = picoseconds(value)
                limits = (data_slew, enable_slew, related)
            elif kind == "min_pulse_width" and related == pin:
                value, slew = pulse_value(timing)
                width = ("posedge", pin, picoseconds(value), slew)
            else:
                raise ValueError(f"{name}: timing_type {kind} of {related} to {pin} is not mapped")
    for (edge, related, data_edge, pin), values in checks.items():
        if sorted(values) != ["hold", "setup"]:
            raise ValueError(f"{name}: {data_edge} {pin} against {related} needs both setup and hold")

    # write the body guard and the specify block
    if storage:
        lines += guard_lines(storage[0], checks, width)
    elif checks or width:
        raise ValueError(f"{name}: timing checks without a latch group")
    lines.append("  specify")
    lines += paths
    timing_checks = [f"    $setuphold({edge} {related}, {data_edge} {pin}, "
                     f"{values['setup']}, {values['hold']}, notifier);"
                     for (edge, related, data_edge, pin), values in checks.items()]
    if width:
        timing_checks.append(f"    $width({width[0]} {width[1]}, {width[2]}, 0, notifier);")
    if timing_checks:
        lines += ["`ifndef YOSYS",
                  "    // Yosys 0.69 rejects $width and the notifier argument of $setuphold",
                  *timing_checks, "`endif"]
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]

    # name the table points of the values
    notes = []
    if point:
        notes.append(f"// Path delays in ps are the {CORNER} table entries at {point[0]:g} ns "
                     f"input slew and {point[1]:g} pF load.")
    if limits:
        notes.append(f"// Setup and hold of each data edge are its {CORNER} rise or fall constraint at "
                     f"{limits[0]:g} ns data slew and {limits[1]:g} ns {limits[2]} slew.")
    if width:
        notes.append(f"// The least pulse width is the {CORNER} table entry at {width[3]:g} ns slew.")
    return notes + lines


def write(library_path, folder, names):
    library = read_library(library_path)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        circuit, _ = cells.describe(name)
        order = [port.name for port in circuit.ports if port.use == "signal"]
        supplies = [port.name for port in circuit.ports if port.use != "signal"]
        header = [f"// {name}: written by vigillatch.verilog from {pathlib.Path(library_path).name}"]
        path = folder / f"{name}.v"
        path.write_text("\n".join(header + module(name, library, order, supplies)))
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog models from the typical Liberty")
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    write(corners.liberty_path(build / "lib", CORNER), build / "verilog", list(cells.CELLS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
