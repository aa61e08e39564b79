# Kit inverter comparison

import argparse
import os
import pathlib
import sys
from dataclasses import dataclass

import numpy

from vigillatch.reader import LibertyError, read_library, unquote

ROOT = pathlib.Path(__file__).resolve().parent.parent
OURS = ROOT / "build" / "lib" / "vigillatch_tt.lib"
KIT = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" /
       "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
OUTPUT = ROOT / "build" / "doc" / "kit_comparison.md"
OUR_CELL = ("vl_inv_1", "tt")
KIT_CELL = ("sg13g2_inv_1", "typical")

FANOUT = 4
ITERATIONS = 50
TOLERANCE = 1e-6                # ns between successive slews at convergence
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
LOAD_UNIT = [1.0, "pf"]
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"


def named_group(parent, kind, name, where):
    groups = [group for group in parent.get_groups(kind) if [unquote(arg) for arg in group.args] == [name]]
    if len(groups) != 1:
        raise LibertyError(f"{where}: expected one {kind} {name}, found {len(groups)}")
    return groups[0]


def attribute(group, name, where):
    value = group[name]
    if value is None:
        raise LibertyError(f"{where}: no {name}")
    return value


def number(group, name, where):
    value = attribute(group, name, where)
    try:
        value = float(unquote(value))
    except ValueError:
        raise LibertyError(f"{where}: {name} '{value}' is not a number") from None
    if not numpy.isfinite(value):
        raise LibertyError(f"{where}: {name} is {value}")
    return value


def check_units(library, where):
    for name, expected in UNITS.items():
        found = unquote(attribute(library, name, where))
        if found.lower() != expected.lower():
            raise LibertyError(f"{where}: {name} is {found}, expected {expected}")
    loads = [entry.value for entry in library.attributes if entry.name == "capacitive_load_unit"]
    if len(loads) != 1:
        raise LibertyError(f"{where}: expected one capacitive_load_unit, found {len(loads)}")
    found = [float(loads[0][0]), unquote(loads[0][1]).lower()]
    if found != LOAD_UNIT:
        raise LibertyError(f"{where}: capacitive_load_unit is {found}, expected {LOAD_UNIT}")


def segment(index, value, where):
    """Lower position of the index interval holding value; refuse a value outside the index."""
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{where}: {value:.6g} lies outside {index[0]:.6g} to {index[-1]:.6g}, "
                           "and extrapolation is refused")
    return min(int(numpy.searchsorted(index, value, side="right")) - 1, len(index) - 2)


def interpolate(first, second, values, x, y, where="table"):
    """Bilinear value of a table at x on index_1 and y on index_2."""
    first = numpy.asarray(first, dtype=float)
    second = numpy.asarray(second, dtype=float)
    values = numpy.asarray(values, dtype=float)
    i = segment(first, x, f"{where} index_1")
    j = segment(second, y, f"{where} index_2")
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


@dataclass(frozen=True)
class Table:
    name: str
    slews: numpy.ndarray        # ns
    loads: numpy.ndarray        # pF
    values: numpy.ndarray

    def at(self, slew, load):
        return interpolate(self.slews, self.loads, self.values, slew, load, self.name)


def index(table, template, name, where):
    for group in (table, template):
        if group is not None and group[name] is not None:
            values = numpy.asarray(group.get_array(name), dtype=float).ravel()
            if values.size < 2 or numpy.any(numpy.diff(values) <= 0):
                raise LibertyError(f"{where}: {name} {values.tolist()} is not an increasing index")
            return values
    raise LibertyError(f"{where}: no {name}")


def read_table(library, parent, name, kind, where):
    """A slew by load table, with its template's variable order checked."""
    where = f"{where} {name}"
    tables = parent.get_groups(name)
    if len(tables) != 1:
        raise LibertyError(f"{where}: expected one table, found {len(tables)}")
    table = tables[0]
    if len(table.args) != 1:
        raise LibertyError(f"{where}: no template named")
    template = named_group(library, kind, unquote(table.args[0]), where)
    first = unquote(attribute(template, "variable_1", where))
    second = unquote(attribute(template, "variable_2", where))
    if first not in SLEW_VARIABLES or second != LOAD_VARIABLE:
        raise LibertyError(f"{where}: template {table.args[0]} indexes {first} by {second}, "
                           "expected input slew by output load")

    slews = index(table, template, "index_1", where)
    loads = index(table, template, "index_2", where)
    try:
        values = numpy.asarray(table.get_array("values"), dtype=float)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where}: unreadable values ({error})") from None
    if values.shape != (slews.size, loads.size) or not numpy.all(numpy.isfinite(values)):
        raise LibertyError(f"{where}: values of shape {values.shape} do not fit "
                           f"{slews.size} slews by {loads.size} loads")
    return Table(where, slews, loads, values)


def state_of(when, pin, where):
    terms = unquote(when).replace(" ", "").split("&")
    if pin in terms:
        return 1
    if f"!{pin}" in terms:
        return 0
    raise LibertyError(f"{where}: leakage condition '{unquote(when)}' does not set {pin}")


@dataclass(frozen=True)
class Arc:
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_power: Table
    fall_power: Table


@dataclass(frozen=True)
class Cell:
    name: str
    process: str
    vdd: float                  # V
    temperature: float          # C
    area: float                 # um2
    capacitance: float          # pF
    leakage: float              # pW
    leakage_low: float          # pW, input low
    leakage_high: float         # pW, input high
    arc: Arc


def read_cell(library, name, process, where):
    check_units(library, where)
    cell = named_group(library, "cell", name, where)
    where = f"{where} {name}"

    # Find the input and output pins
    pins = {unquote(pin.args[0]): pin for pin in cell.get_groups("pin")}
    directions = {pin: unquote(attribute(group, "direction", where)) for pin, group in pins.items()}
    inputs = [pin for pin, direction in directions.items() if direction == "input"]
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise LibertyError(f"{where}: expected one input and one output, found {inputs} and {outputs}")
    source, output = inputs[0], outputs[0]

    # Read the leakage of each input state
    states = {}
    for group in cell.get_groups("leakage_power"):
        state = state_of(attribute(group, "when", where), source, where)
        if state in states:
            raise LibertyError(f"{where}: two leakage values for {source} = {state}")
        states[state] = number(group, "value", where)
    if sorted(states) != [0, 1]:
        raise LibertyError(f"{where}: leakage is not given for both states of {source}")

    # Read the arc tables
    timing = [group for group in pins[output].get_groups("timing")
              if unquote(attribute(group, "related_pin", where)) == source]
    power = [group for group in pins[output].get_groups("internal_power")
             if unquote(attribute(group, "related_pin", where)) == source]
    if len(timing) != 1 or len(power) != 1:
        raise LibertyError(f"{where}: expected one timing and one internal_power group from {source}, "
                           f"found {len(timing)} and {len(power)}")
    delay = {name: read_table(library, timing[0], name, "lu_table_template", where)
             for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    energy = {name: read_table(library, power[0], name, "power_lut_template", where)
              for name in ("rise_power", "fall_power")}

    return Cell(name, process, number(library, "nom_voltage", where),
                number(library, "nom_temperature", where), number(cell, "area", where),
                number(pins[source], "capacitance", where), number(cell, "cell_leakage_power", where),
                states[0], states[1], Arc(**delay, **energy))


@dataclass(frozen=True)
class Point:
    load: float                 # pF
    rise_slew: float            # ns, output rising
    fall_slew: float            # ns, output falling
    iterations: int


def fanout_point(cell, fanout=FANOUT, iterations=ITERATIONS, tolerance=TOLERANCE):
    """Slews of a chain of equal stages, each loaded by fanout copies of its own input."""
    arc = cell.arc
    load = fanout * cell.capacitance
    rise_slew = fall_slew = float(arc.rise_transition.slews[0])

    # Drive each edge with the other edge's output slew, as in a chain of inverters
    for count in range(1, iterations + 1):
        rise_next = arc.rise_transition.at(fall_slew, load)
        fall_next = arc.fall_transition.at(rise_slew, load)
        change = max(abs(rise_next - rise_slew), abs(fall_next - fall_slew))
        rise_slew, fall_slew = rise_next, fall_next
        if change <= tolerance:
            return Point(load, rise_slew, fall_slew, count)
    raise LibertyError(f"{cell.name}: FO{fanout} slews did not converge in {iterations} iterations "
                       f"(last change {change:.3g} ns)")


@dataclass(frozen=True)
class Figures:
    cell: Cell
    point: Point
    rise_delay: float           # ns
    fall_delay: float           # ns
    rise_energy: float          # pJ
    fall_energy: float          # pJ

    @property
    def delay(self):
        return 0.5 * (self.rise_delay + self.fall_delay)

    @property
    def internal_energy(self):
        return self.rise_energy + self.fall_energy

    @property
    def cycle_energy(self):
        return self.internal_energy + self.point.load * self.cell.vdd ** 2


def figures(cell, fanout=FANOUT, iterations=ITERATIONS):
    point = fanout_point(cell, fanout, iterations)
    arc = cell.arc
    return Figures(cell, point,
                   arc.cell_rise.at(point.fall_slew, point.load),
                   arc.cell_fall.at(point.rise_slew, point.load),
                   arc.rise_power.at(point.fall_slew, point.load),
                   arc.fall_power.at(point.rise_slew, point.load))


def load_figures(path, name, process):
    print(f"reading {name} from {path}", flush=True)
    result = figures(read_cell(read_library(path), name, process, str(path)))
    point = result.point
    print(f"{name}: FO{FANOUT} load {point.load * 1e3:.4g} fF, slews {point.rise_slew * 1e3:.4g} ps "
          f"rising and {point.fall_slew * 1e3:.4g} ps falling after {point.iterations} iterations, "
          f"delay {result.delay * 1e3:.4g} ps", flush=True)
    return result


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def rows():
    """Table rows as (figure, format, value taken from a cell's figures)."""
    return [("Area (um2)", "g", lambda f: f.cell.area),
            ("Input capacitance (fF)", "#.4g", lambda f: f.cell.capacitance * 1e3),
            (f"FO{FANOUT} load (fF)", "#.4g", lambda f: f.point.load * 1e3),
            (f"FO{FANOUT} output slew, rising (ps)", "#.4g", lambda f: f.point.rise_slew * 1e3),
            (f"FO{FANOUT} output slew, falling (ps)", "#.4g", lambda f: f.point.fall_slew * 1e3),
            (f"FO{FANOUT} delay, output rising (ps)", "#.4g", lambda f: f.rise_delay * 1e3),
            (f"FO{FANOUT} delay, output falling (ps)", "#.4g", lambda f: f.fall_delay * 1e3),
            (f"FO{FANOUT} delay (ps)", "#.4g", lambda f: f.delay * 1e3),
            ("Leakage (pW)", "#.4g", lambda f: f.cell.leakage),
            ("Leakage, input low (pW)", "#.4g", lambda f: f.cell.leakage_low),
            ("Leakage, input high (pW)", "#.4g", lambda f: f.cell.leakage_high),
            (f"Internal energy per cycle at FO{FANOUT} (fJ)", "#.4g", lambda f: f.internal_energy * 1e3),
            (f"Total energy per cycle at FO{FANOUT} (fJ)", "#.4g", lambda f: f.cycle_energy * 1e3)]


def label(result):
    cell = result.cell
    return f"{cell.name} ({cell.vdd:g} V {cell.process}, {cell.temperature:g} C)"


def document(ours, kit, ours_path, kit_path):
    lines = [f"<!-- kit_comparison: written by vigillatch.compare from {shown(ours_path)} "
             f"and {shown(kit_path)} -->",
             f"# {ours.cell.name} beside the kit's {kit.cell.name}",
             "",
             f"You can use this page to weigh the thick-oxide {ours.cell.name} against the kit's "
             f"thin-oxide {kit.cell.name}, each at its own supply. Every figure is read from the "
             f"two Liberty files. The FO{FANOUT} point loads a cell with {FANOUT} times the "
             f"capacitance of its own input pin and drives it with the slew that its own output "
             f"has at that load. Because an inverter's rising output follows a falling input, "
             f"each output edge is driven with the other edge's slew, and both slews are found "
             f"by iteration. Delay, slew and internal energy are interpolated bilinearly in the "
             f"tables, and no table is extrapolated. The FO{FANOUT} delay is the mean of "
             f"cell_rise and cell_fall, measured from 50% to 50%. The internal energy per cycle "
             f"is rise_power plus fall_power. The total adds C V² for the FO{FANOUT} load at the "
             f"library's nominal voltage. Leakage is cell_leakage_power and the value of each "
             f"input state. The ratio is {ours.cell.name} divided by {kit.cell.name}.",
             "",
             f"| Figure | {label(ours)} | {label(kit)} | Ratio |",
             "|---|---|---|---|"]
    for name, style, value in rows():
        first, second = value(ours), value(kit)
        ratio = f"{first / second:#.3g}" if second != 0 else "n/a"
        lines.append(f"| {name} | {first:{style}} | {second:{style}} | {ratio} |")
    lines += ["",
              f"Every figure was computed by `python -m vigillatch.compare` from "
              f"{shown(ours_path)}, which `make library` writes, and from the kit's "
              f"{shown(kit_path)}.",
              ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare vl_inv_1 with the kit's sg13g2_inv_1")
    parser.add_argument("--ours", default=str(OURS), help="vigillatch Liberty at tt")
    parser.add_argument("--kit", default=str(KIT), help="kit Liberty at 1.2 V typical")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)

    ours = load_figures(args.ours, *OUR_CELL)
    kit = load_figures(args.kit, *KIT_CELL)

    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(document(ours, kit, args.ours, args.kit))
    print(f"wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
