# Verilog models from Liberty

import argparse
import pathlib
import re
import sys

from vigillatch import cells
from vigillatch.reader import read_library, unquote

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNER = "tt"
DELAY_POINT = (3, 3)            # index_1 and index_2 positions of the specify delays
CONSTRAINT_POINT = (1, 1)       # index_1 and index_2 positions of the setup and hold limits
EDGES = {"rising": "posedge", "falling": "negedge"}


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


def constraint_value(group, point=CONSTRAINT_POINT):
    """The larger of the rise and fall constraints at the given positions, with their index values."""
    rise, data_slew, enable_slew = table_value(group, "rise_constraint", point)
    fall, _, _ = table_value(group, "fall_constraint", point)
    return max(rise, fall), data_slew, enable_slew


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


def module(name, library, order):
    """Verilog of one cell; order lists its signal pins as in the schematic."""
    cell = library.get_group("cell", name)
    if cell is None:
        raise ValueError(f"{name} is not in the Liberty")
    pins = {unquote(pin.args[0]): pin for pin in cell.get_groups("pin")}
    if sorted(pins) != sorted(order):
        raise ValueError(f"{name}: Liberty pins {sorted(pins)} are not the schematic's {sorted(order)}")

    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(order)});"]
    for pin in order:
        lines.append(f"  {unquote(pins[pin]['direction'])} {pin};")
    store, storage = latch_lines(cell, name)
    lines += store
    for pin in order:
        if unquote(pins[pin]["direction"]) == "output":
            lines.append(f"  assign {pin} = {expression(pins[pin]['function'])};")

    paths = []
    checks = {}
    point = None
    limits = None
    pulse_slew = None
    for pin in order:
        for timing in pins[pin].get_groups("timing"):
            related = unquote(timing["related_pin"])
            kind = unquote(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
            if kind == "combinational":
                rise, slew, load = table_value(timing, "cell_rise")
                fall, _, _ = table_value(timing, "cell_fall")
                condition = f"if ({expression(timing['when'])}) " if timing["when"] is not None else ""
                paths.append(f"    {condition}({related} => {pin}) = ({rise:.4f}, {fall:.4f});")
                point = (slew, load)
            elif kind in ("rising_edge", "falling_edge") and storage:
                state, data = storage
                if unquote(pins[pin]["function"]) != state:
                    raise ValueError(f"{name}: {pin} is not the latch state {state}")
                rise, slew, load = table_value(timing, "cell_rise")
                fall, _, _ = table_value(timing, "cell_fall")
                edge = EDGES[kind.split("_")[0]]
                paths.append(f"    ({edge} {related} => ({pin} +: {data})) = ({rise:.4f}, {fall:.4f});")
                point = (slew, load)
            elif re.fullmatch(r"(setup|hold)_(rising|falling)", kind):
                check, edge = kind.split("_")
                value, data_slew, enable_slew = constraint_value(timing)
                checks.setdefault((EDGES[edge], related, pin), {})[check] = value
                limits = (data_slew, enable_slew, related)
            elif kind == "min_pulse_width" and related == pin:
                width, slew = pulse_value(timing)
                paths.append(f"    $width(posedge {pin}, {width:.4f});")
                pulse_slew = slew
            else:
                raise ValueError(f"{name}: timing_type {kind} of {related} to {pin} is not mapped")
    for (edge, related, pin), values in checks.items():
        if sorted(values) != ["hold", "setup"]:
            raise ValueError(f"{name}: {pin} against {related} needs both setup and hold")
        paths.append(f"    $setuphold({edge} {related}, {pin}, {values['setup']:.4f}, {values['hold']:.4f});")
    lines.append("  specify")
    lines += paths
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    if pulse_slew is not None:
        lines.insert(0, f"// The least pulse width is the {CORNER} table entry at {pulse_slew:g} ns slew.")
    if limits:
        lines.insert(0, f"// Setup and hold are the larger of the rise and fall {CORNER} constraints at "
                        f"{limits[0]:g} ns data slew and {limits[1]:g} ns {limits[2]} slew.")
    if point:
        lines.insert(0, f"// Path delays are the {CORNER} table entries at {point[0]:g} ns "
                        f"input slew and {point[1]:g} pF load.")
    return lines


def write(library_path, folder, names):
    library = read_library(library_path)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        circuit, _ = cells.describe(name)
        order = [port.name for port in circuit.ports if port.use == "signal"]
        header = [f"// {name}: written by vigillatch.verilog from {pathlib.Path(library_path).name}"]
        path = folder / f"{name}.v"
        path.write_text("\n".join(header + module(name, library, order)))
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog models from the typical Liberty")
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    write(build / "lib" / f"vigillatch_{CORNER}.lib", build / "verilog", list(cells.CELLS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
