# Kit cell comparison

import argparse
import pathlib
import sys
from dataclasses import dataclass

import numpy

from vigillatch import cells, kit
from vigillatch.characterise import corners
from vigillatch.reader import LibertyError, read_library, unquote

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUR_CORNER = "tt"
OURS = corners.liberty_path(ROOT / "build" / "lib", OUR_CORNER)
KIT = kit.path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
OUTPUT = ROOT / "build" / "doc" / "kit_comparison.md"
OUR_CELL = ("vl_inv_1", OUR_CORNER)
KIT_CELL = ("sg13g2_inv_1", "typical")
OUR_LATCH = ("vl_welatch_1", OUR_CORNER)
KIT_LATCH = ("sg13g2_dlhq_1", "typical")

FANOUT = 4
ITERATIONS = 50
TOLERANCE = 1e-6                # ns between successive slews at convergence
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
LOAD_UNIT = [1.0, "pf"]
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"
CONSTRAINED = "constrained_pin_transition"
RELATED = "related_pin_transition"

# latch point, the one of the Verilog delays, inside both libraries' indexes
LATCH_SLEW = 0.2                # ns, every input edge
LATCH_LOAD = 0.02               # pF on Q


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


def read_table(library, parent, name, kind, where, first_names=SLEW_VARIABLES, second_names=(LOAD_VARIABLE,)):
    """A two-dimensional table, with its template's variable order checked (by default input slew
    by output load)."""
    where = f"{where} {name}"
    table, template = table_group(library, parent, name, kind, where)
    first = unquote(attribute(template, "variable_1", where))
    second = unquote(attribute(template, "variable_2", where))
    if first not in first_names or second not in second_names:
        raise LibertyError(f"{where}: template {table.args[0]} indexes {first} by {second}, "
                           f"expected {' or '.join(first_names)} by {' or '.join(second_names)}")

    rows = index(table, template, "index_1", where)
    columns = index(table, template, "index_2", where)
    values = table_values(table, where)
    if values.shape != (rows.size, columns.size):
        raise LibertyError(f"{where}: values of shape {values.shape} do not fit "
                           f"{rows.size} by {columns.size} index values")
    return Table(where, rows, columns, values)


def table_group(library, parent, name, kind, where):
    """The one table of this name in parent, with its template."""
    tables = parent.get_groups(name)
    if len(tables) != 1:
        raise LibertyError(f"{where}: expected one table, found {len(tables)}")
    table = tables[0]
    if len(table.args) != 1:
        raise LibertyError(f"{where}: no template named")
    return table, named_group(library, kind, unquote(table.args[0]), where)


def table_values(table, where):
    try:
        values = numpy.asarray(table.get_array("values"), dtype=float)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where}: unreadable values ({error})") from None
    if not numpy.all(numpy.isfinite(values)):
        raise LibertyError(f"{where}: values hold nan or inf")
    return values


@dataclass(frozen=True)
class Row:
    """A one-dimensional table."""
    name: str
    slews: numpy.ndarray        # ns
    values: numpy.ndarray

    def at(self, slew):
        i = segment(self.slews, slew, f"{self.name} index_1")
        share = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        return float((1 - share) * self.values[i] + share * self.values[i + 1])


def read_row(library, parent, name, where):
    """A pulse-width table over the constrained pin's own slew."""
    where = f"{where} {name}"
    table, template = table_group(library, parent, name, "lu_table_template", where)
    first = unquote(attribute(template, "variable_1", where))
    if first != CONSTRAINED or template["variable_2"] is not None:
        raise LibertyError(f"{where}: template {table.args[0]} is not indexed by {CONSTRAINED} alone")
    slews = index(table, template, "index_1", where)
    values = table_values(table, where)
    if values.shape != (1, slews.size):
        raise LibertyError(f"{where}: values of shape {values.shape} do not fit one row of {slews.size}")
    return Row(where, slews, values[0])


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


# latches

@dataclass(frozen=True)
class Latch:
    name: str
    process: str
    vdd: float                  # V
    temperature: float          # C
    area: float                 # um2
    enable: str
    data: str
    output: str
    capacitance: dict           # pin to pF
    leakage: float              # pW, mean of the states
    enable_arc: Arc
    data_arc: Arc
    constraints: dict           # (setup or hold, rise or fall) to a Table, data slew by enable slew
    pulse: Row                  # least enable pulse over the enable slew


def one_group(groups, what, where):
    if len(groups) != 1:
        raise LibertyError(f"{where}: expected one {what}, found {len(groups)}")
    return groups[0]


def related_groups(pin, kind, related, where, timing_type=None):
    """Groups of a kind in pin whose related pin, and timing type if given, match."""
    found = []
    for group in pin.get_groups(kind):
        if unquote(attribute(group, "related_pin", where)) != related:
            continue
        if timing_type and unquote(attribute(group, "timing_type", where)) != timing_type:
            continue
        found.append(group)
    return found


def read_arc(library, pin, related, timing_type, where):
    """Delay, slew and energy tables of the output pin against one related pin."""
    where = f"{where} {related} to {unquote(pin.args[0])}"
    timing = one_group(related_groups(pin, "timing", related, where, timing_type),
                       f"{timing_type} timing group", where)
    power = one_group(related_groups(pin, "internal_power", related, where), "internal_power group", where)
    delay = {name: read_table(library, timing, name, "lu_table_template", where)
             for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    energy = {name: read_table(library, power, name, "power_lut_template", where)
              for name in ("rise_power", "fall_power")}
    return Arc(**delay, **energy)


def read_latch(library, name, process, where):
    """A latch cell that is transparent while its enable is high, with one data pin and one output."""
    check_units(library, where)
    cell = named_group(library, "cell", name, where)
    where = f"{where} {name}"

    # Find the pins from the latch group
    storage = one_group(cell.get_groups("latch"), "latch group", where)
    state = unquote(storage.args[0]) if storage.args else ""
    enable = unquote(attribute(storage, "enable", where))
    data = unquote(attribute(storage, "data_in", where))
    pins = {unquote(pin.args[0]): pin for pin in cell.get_groups("pin")}
    directions = {pin: unquote(attribute(group, "direction", where)) for pin, group in pins.items()}
    inputs = sorted(pin for pin, direction in directions.items() if direction == "input")
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    if inputs != sorted([enable, data]) or len(outputs) != 1:
        raise LibertyError(f"{where}: expected inputs {enable} and {data} and one output, "
                           f"found {inputs} and {outputs}")
    output = outputs[0]
    if unquote(attribute(pins[output], "function", where)) != state:
        raise LibertyError(f"{where}: {output} is not the latch state {state}")

    # Read setup, hold and the least pulse
    constraints = {}
    for kind in ("setup", "hold"):
        group = one_group(related_groups(pins[data], "timing", enable, where, f"{kind}_falling"),
                          f"{kind}_falling group", where)
        for edge in ("rise", "fall"):
            constraints[(kind, edge)] = read_table(library, group, f"{edge}_constraint", "lu_table_template",
                                                   f"{where} {kind}", (CONSTRAINED,), (RELATED,))
    pulse = one_group(related_groups(pins[enable], "timing", enable, where, "min_pulse_width"),
                      "min_pulse_width group", where)

    return Latch(name, process, number(library, "nom_voltage", where), number(library, "nom_temperature", where),
                 number(cell, "area", where), enable, data, output,
                 {pin: number(pins[pin], "capacitance", where) for pin in (data, enable)},
                 number(cell, "cell_leakage_power", where),
                 read_arc(library, pins[output], enable, "rising_edge", where),
                 read_arc(library, pins[output], data, "combinational", where),
                 constraints, read_row(library, pulse, "rise_constraint", f"{where} pulse"))


@dataclass(frozen=True)
class LatchFigures:
    cell: Latch
    slew: float                 # ns, every input edge
    load: float                 # pF
    enable_rise: float          # ns, enable to output, output rising
    enable_fall: float
    data_rise: float            # ns, data to output
    data_fall: float
    setup_rise: float           # ns, data rising against the falling enable
    setup_fall: float
    hold_rise: float
    hold_fall: float
    pulse: float                # ns, least enable pulse
    rise_energy: float          # pJ, internal energy of the enable edge that writes 1
    fall_energy: float          # pJ, that writes 0

    @property
    def enable_delay(self):
        return 0.5 * (self.enable_rise + self.enable_fall)

    @property
    def data_delay(self):
        return 0.5 * (self.data_rise + self.data_fall)

    @property
    def setup(self):
        return max(self.setup_rise, self.setup_fall)

    @property
    def hold(self):
        return max(self.hold_rise, self.hold_fall)

    @property
    def internal_energy(self):
        return 0.5 * (self.rise_energy + self.fall_energy)

    @property
    def write_energy(self):
        return self.internal_energy + 0.5 * self.load * self.cell.vdd ** 2


def latch_figures(cell, slew=LATCH_SLEW, load=LATCH_LOAD):
    constraints = cell.constraints
    return LatchFigures(cell, slew, load,
                        cell.enable_arc.cell_rise.at(slew, load), cell.enable_arc.cell_fall.at(slew, load),
                        cell.data_arc.cell_rise.at(slew, load), cell.data_arc.cell_fall.at(slew, load),
                        constraints[("setup", "rise")].at(slew, slew), constraints[("setup", "fall")].at(slew, slew),
                        constraints[("hold", "rise")].at(slew, slew), constraints[("hold", "fall")].at(slew, slew),
                        cell.pulse.at(slew),
                        cell.enable_arc.rise_power.at(slew, load), cell.enable_arc.fall_power.at(slew, load))


def load_latch_figures(path, name, process):
    print(f"reading {name} from {path}", flush=True)
    result = latch_figures(read_latch(read_library(path), name, process, str(path)))
    print(f"{name}: {result.cell.enable} to {result.cell.output} {result.enable_delay * 1e3:.4g} ps, "
          f"{result.cell.data} to {result.cell.output} {result.data_delay * 1e3:.4g} ps, "
          f"setup {result.setup * 1e3:.4g} ps, hold {result.hold * 1e3:.4g} ps, "
          f"energy per write {result.write_energy * 1e3:.4g} fJ", flush=True)
    return result


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def rows():
    """Inverter table rows as (figure, format, value taken from a cell's figures)."""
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


def latch_rows(ours, kit):
    """Latch table rows as (figure, format, value taken from a cell's figures)."""
    enable = f"{ours.cell.enable} ({kit.cell.enable})" if ours.cell.enable != kit.cell.enable else ours.cell.enable
    data, output = ours.cell.data, ours.cell.output
    return [("Area (um2)", "g", lambda f: f.cell.area),
            (f"{data} capacitance (fF)", "#.4g", lambda f: f.cell.capacitance[f.cell.data] * 1e3),
            (f"{enable} capacitance (fF)", "#.4g", lambda f: f.cell.capacitance[f.cell.enable] * 1e3),
            (f"{enable} to {output} delay, output rising (ps)", "#.4g", lambda f: f.enable_rise * 1e3),
            (f"{enable} to {output} delay, output falling (ps)", "#.4g", lambda f: f.enable_fall * 1e3),
            (f"{enable} to {output} delay (ps)", "#.4g", lambda f: f.enable_delay * 1e3),
            (f"{data} to {output} delay, output rising (ps)", "#.4g", lambda f: f.data_rise * 1e3),
            (f"{data} to {output} delay, output falling (ps)", "#.4g", lambda f: f.data_fall * 1e3),
            (f"{data} to {output} delay (ps)", "#.4g", lambda f: f.data_delay * 1e3),
            (f"Setup, {data} rising (ps)", "#.4g", lambda f: f.setup_rise * 1e3),
            (f"Setup, {data} falling (ps)", "#.4g", lambda f: f.setup_fall * 1e3),
            ("Setup (ps)", "#.4g", lambda f: f.setup * 1e3),
            (f"Hold, {data} rising (ps)", "#.4g", lambda f: f.hold_rise * 1e3),
            (f"Hold, {data} falling (ps)", "#.4g", lambda f: f.hold_fall * 1e3),
            ("Hold (ps)", "#.4g", lambda f: f.hold * 1e3),
            (f"Least {enable} pulse (ps)", "#.4g", lambda f: f.pulse * 1e3),
            ("Leakage (pW)", "#.4g", lambda f: f.cell.leakage),
            ("Internal energy per write (fJ)", "#.4g", lambda f: f.internal_energy * 1e3),
            ("Energy per write, load included (fJ)", "#.4g", lambda f: f.write_energy * 1e3)]


def label(result):
    cell = result.cell
    return f"{cell.name} ({cell.vdd:g} V {cell.process}, {cell.temperature:g} C)"


def table(ours, kit, table_rows):
    lines = [f"| Figure | {label(ours)} | {label(kit)} | Ratio |", "|---|---|---|---|"]
    for name, style, value in table_rows:
        first, second = value(ours), value(kit)
        ratio = f"{first / second:#.3g}" if second != 0 else "n/a"
        lines.append(f"| {name} | {first:{style}} | {second:{style}} | {ratio} |")
    return lines


def inverter_section(ours, kit):
    return [f"## {ours.cell.name} and {kit.cell.name}",
            "",
            f"The FO{FANOUT} point loads a cell with {FANOUT} times the capacitance of its own input "
            f"pin and drives it with the slew that its own output has at that load. Because an "
            f"inverter's rising output follows a falling input, each output edge is driven with the "
            f"other edge's slew, and both slews are found by iteration. The FO{FANOUT} delay is the "
            f"mean of cell_rise and cell_fall, measured from 50% to 50%. The internal energy per "
            f"cycle is rise_power plus fall_power. The total adds C V² for the FO{FANOUT} load at the "
            f"library's nominal voltage. Leakage is cell_leakage_power and the value of each input state.",
            "",
            *table(ours, kit, rows()),
            ""]


def latch_section(ours, kit):
    enable, data, output = ours.cell.enable, ours.cell.data, ours.cell.output
    return [f"## {ours.cell.name} and {kit.cell.name}",
            "",
            f"{ours.cell.name} takes the place of {kit.cell.name}, with {enable} in place of "
            f"{kit.cell.enable}. Both cells are read at one point: every input edge has a slew of "
            f"{ours.slew:g} ns (20% to 80%), and {output} drives {ours.load:g} pF. The Verilog "
            f"specify blocks take their delays at the same point. A delay is the mean of cell_rise and "
            f"cell_fall, from 50% of the input to 50% of {output}, and the {enable} delay is that of the "
            f"rising enable that writes a new value. Setup and hold are the constraints of {data} against "
            f"the falling enable, at {ours.slew:g} ns on both slews, and each is the larger of "
            f"rise_constraint and fall_constraint. The least pulse is the enable's min_pulse_width at "
            f"{ours.slew:g} ns. Leakage is cell_leakage_power, which both libraries give as the mean of "
            f"the same six states.",
            "",
            f"The internal energy per write is the mean of rise_power and fall_power of the enable arc, "
            f"which is the energy that the supply delivers while the rising enable writes a new value, "
            f"less what it puts into the load. The energy per write adds half of C V² of the load, "
            f"because the supply charges the load on one write of every two. Neither figure counts the "
            f"{data} change before the write or the falling enable after it. The kit lists those as "
            f"internal power of its input pins, which vigillatch's Liberty does not characterise, so they "
            f"are left out on both sides.",
            "",
            *table(ours, kit, latch_rows(ours, kit)),
            ""]


def document(sections, ours_path, kit_path):
    lines = [f"<!-- kit_comparison: written by vigillatch.compare from {shown(ours_path)} "
             f"and {shown(kit_path)} -->",
             "# vigillatch beside the kit's standard cells",
             "",
             "You can use this page to weigh each thick-oxide vigillatch cell against the kit's "
             "thin-oxide cell that it replaces, each at its own supply. Every figure is read from the "
             "two Liberty files. Delay, slew, constraints and internal energy are interpolated bilinearly "
             "in the tables (linearly in a pulse-width table), and no table is extrapolated. The ratio is "
             "the vigillatch figure divided by the kit's.",
             ""]
    for section in sections:
        lines += section
    lines += [f"Every figure was computed by `python -m vigillatch.compare` from "
              f"{shown(ours_path)}, which `make library` writes, and from the kit's "
              f"{shown(kit_path)}.",
              ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare vigillatch cells with the kit cells that they replace")
    parser.add_argument("--ours", default=str(OURS), help="vigillatch Liberty at tt")
    parser.add_argument("--kit", default=str(KIT), help="kit Liberty at 1.2 V typical")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)

    # the latch is compared once it is a library cell, and must then be in the Liberty
    sections = [inverter_section(load_figures(args.ours, *OUR_CELL), load_figures(args.kit, *KIT_CELL))]
    if OUR_LATCH[0] in cells.CELLS:
        sections.append(latch_section(load_latch_figures(args.ours, *OUR_LATCH),
                                      load_latch_figures(args.kit, *KIT_LATCH)))

    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(document(sections, args.ours, args.kit))
    print(f"wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
