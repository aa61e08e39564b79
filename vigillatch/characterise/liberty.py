# Liberty writer

from vigillatch.characterise import latch, tables, waveform
from vigillatch.logic import STATE

LIBRARY_HEADER = """\
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : {delay:g};
  input_threshold_pct_rise : {delay:g};
  output_threshold_pct_fall : {delay:g};
  output_threshold_pct_rise : {delay:g};
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : {low:g};
  slew_lower_threshold_pct_rise : {low:g};
  slew_upper_threshold_pct_fall : {high:g};
  slew_upper_threshold_pct_rise : {high:g};
  nom_process : 1;
  nom_temperature : {temp:g};
  nom_voltage : {vdd:g};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {temp:g};
    voltage : {vdd:g};
  }}
  default_operating_conditions : {name};
"""


def number(value):
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(kind, template, rows, columns, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f"{pad}  index_1 ({index(rows)});",
             f"{pad}  index_2 ({index(columns)});",
             f"{pad}  values ( \\"]
    body = [f'{pad}    "' + ", ".join(number(value) for value in row) + '"' for row in values]
    lines.append(", \\\n".join(body) + " \\")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def templates(drives, constraints=False):
    lines = []
    for drive in sorted(drives):
        loads = tables.loads(drive)
        for kind, first in (("lu_table_template", "input_net_transition"),
                            ("power_lut_template", "input_transition_time")):
            prefix = "delay" if kind == "lu_table_template" else "energy"
            lines += [f"  {kind} ({prefix}_7x7_d{drive}) {{",
                      f"    variable_1 : {first};",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({index(tables.SLEWS)});",
                      f"    index_2 ({index(loads)});",
                      "  }"]
    if constraints:
        lines += ["  lu_table_template (constraint_3x3) {",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f"    index_1 ({index(latch.constraint_slews())});",
                  f"    index_2 ({index(latch.constraint_slews())});",
                  "  }",
                  "  lu_table_template (pulse_3) {",
                  "    variable_1 : constrained_pin_transition;",
                  f"    index_1 ({index(latch.constraint_slews())});",
                  "  }"]
    return lines


def physical_cell(name, area, kind):
    lines = [f"  cell ({name}) {{",
             f"    area : {number(area)};",
             f'    cell_footprint : "{kind}";',
             "    cell_leakage_power : 0;",
             "    dont_touch : true;",
             "    dont_use : true;"]
    if kind == "fill":
        lines.append("    is_filler_cell : true;")
    lines.append("  }")
    return lines


def cell_head(name, area, result):
    lines = [f"  cell ({name}) {{",
             f"    area : {number(area)};",
             f"    cell_leakage_power : {number(sum(result.leakage.values()) / len(result.leakage))};"]
    for when, power in result.leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(power)};",
                  f'      when : "{when}";', "    }"]
    return lines


def capacitance_lines(result, pin):
    rise, fall = result.capacitance[pin]
    return [f"      capacitance : {number(0.5 * (rise + fall))};",
            f"      rise_capacitance : {number(rise)};",
            f"      fall_capacitance : {number(fall)};",
            f"      max_transition : {number(tables.SLEWS[-1])};"]


def logic_cell(name, area, logic, circuit, result):
    """Liberty of one combinational cell from its characterisation result."""
    loads = tables.loads(logic.drive)
    lines = cell_head(name, area, result)

    for port in circuit.ports:
        if port.use != "signal":
            continue
        lines.append(f"    pin ({port.name}) {{")
        lines.append(f"      direction : {port.direction};")
        if port.direction == "input":
            lines += capacitance_lines(result, port.name)
        else:
            lines += [f'      function : "{logic.functions[port.name]}";',
                      f"      max_capacitance : {number(loads[-1])};"]
            for position, arc in enumerate(logic.arcs):
                if arc.output == port.name:
                    lines += timing_group(arc, result.tables[position], loads, logic.drive)
        lines.append("    }")
    lines.append("  }")
    return lines


def latch_cell(name, area, logic, circuit, result):
    """Liberty of one latch cell: enable and data arcs to the output, setup and hold of the data
    and its complement."""
    storage = logic.latch
    loads = tables.loads(logic.drive)
    lines = cell_head(name, area, result)

    for port in circuit.ports:
        if port.use != "signal":
            continue
        lines.append(f"    pin ({port.name}) {{")
        lines.append(f"      direction : {port.direction};")
        if port.name == storage.enable:
            lines.append("      clock : true;")
        if port.direction == "input":
            lines += capacitance_lines(result, port.name)
            if port.name == storage.enable:
                lines += pulse_group(storage.enable, result.pulse)
            if port.name == storage.data:
                for kind in latch.KINDS:
                    lines += constraint_group(storage.enable, kind, result.constraints)
            # Give the complement the data pin's setup and hold with the edges swapped, because every
            # run moves both together. A late complement alone needs no more, since the early rail only helps.
            if port.name == storage.complement:
                for kind in latch.KINDS:
                    lines += constraint_group(storage.enable, kind, result.constraints, swapped=True)
        elif port.name == storage.output:
            lines += [f'      function : "{STATE}";',
                      f"      max_capacitance : {number(loads[-1])};"]
            lines += edge_groups(storage.enable, "non_unate", "rising_edge",
                                 result.tables[storage.enable], loads, logic.drive)
            lines += edge_groups(storage.data, "positive_unate", "combinational",
                                 result.tables[storage.data], loads, logic.drive)
        else:
            raise ValueError(f"{name}: output {port.name} is not the latch's")
        lines.append("    }")
    lines += [f"    latch ({STATE}, {STATE}N) {{",
              f'      enable : "{storage.enable}";',
              f'      data_in : "{storage.data}";',
              "    }", "  }"]
    return lines


def pulse_group(pin, widths):
    """Least high pulse of an enable pin over its own slew, in ns."""
    slews = latch.constraint_slews()
    if len(widths) != len(slews):
        raise ValueError(f"{pin}: {len(widths)} pulse widths for {len(slews)} slews")
    return ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;",
            "        rise_constraint (pulse_3) {",
            f"          index_1 ({index(slews)});",
            f'          values ("{", ".join(number(width * 1e9) for width in widths)}");',
            "        }", "      }"]


def constraint_group(related, kind, constraints, swapped=False):
    """Setup or hold of a data pin against the falling enable, rise and fall tables in ns; swapped
    gives the complement pin the data pin's tables of the other edge."""
    slews = latch.constraint_slews()
    lines = ["      timing () {", f'        related_pin : "{related}";',
             f"        timing_type : {kind}_falling;"]
    pairs = (("rise", "fall"), ("fall", "rise")) if swapped else (("rise", "rise"), ("fall", "fall"))
    for edge, measured in pairs:
        grid = constraints[(kind, measured)]
        lines += table(f"{edge}_constraint", "constraint_3x3", slews, slews,
                       [[value * 1e9 for value in row] for row in grid], 8)
    lines.append("      }")
    return lines


def when_text(side):
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(side.items()))


def timing_group(arc, measured, loads, drive):
    """Timing and internal power groups of one arc; measured maps output edge to a grid of Edge."""
    when = when_text(arc.side) if arc.side else ""
    return edge_groups(arc.related, arc.sense, "combinational", measured, loads, drive, when)


def edge_groups(related, sense, kind, measured, loads, drive, when=""):
    """Timing and internal power groups of one related pin; measured maps output edge to a grid of Edge."""
    template = f"delay_7x7_d{drive}"
    energy = f"energy_7x7_d{drive}"
    lines = ["      timing () {", f'        related_pin : "{related}";',
             f"        timing_sense : {sense};", f"        timing_type : {kind};"]
    if when:
        lines.append(f'        when : "{when}";')
        lines.append(f'        sdf_cond : "{when}";')
    for edge, delay_name, slew_name in (("rise", "cell_rise", "rise_transition"),
                                        ("fall", "cell_fall", "fall_transition")):
        grid = measured[edge]
        lines += table(delay_name, template, tables.SLEWS, loads,
                       [[point.delay * 1e9 for point in row] for row in grid], 8)
        lines += table(slew_name, template, tables.SLEWS, loads,
                       [[point.slew * 1e9 for point in row] for row in grid], 8)
    lines.append("      }")

    lines += ["      internal_power () {", f'        related_pin : "{related}";']
    if when:
        lines.append(f'        when : "{when}";')
    for edge, name in (("rise", "rise_power"), ("fall", "fall_power")):
        grid = measured[edge]
        lines += table(name, energy, tables.SLEWS, loads,
                       [[internal_energy(point, load, edge, measured["vdd"]) * 1e12
                         for point, load in zip(row, loads)] for row in grid], 8)
    lines.append("      }")
    return lines


def internal_energy(point, load_pf, edge, vdd):
    """Supply energy of an edge less what VDD puts into the load on a rising output."""
    if edge == "rise":
        return point.supply_energy - load_pf * 1e-12 * vdd * vdd
    return point.supply_energy


def library(name, corner, cells, constraints=False):
    """Whole Liberty text; cells is a list of (name, lines, drive) in library order, and constraints
    adds the template of the setup and hold tables."""
    drives = {cell[2] for cell in cells if cell[2]}
    lines = [f"/* {name}: written by vigillatch.characterise from build/extracted */",
             f"library ({name}) {{"]
    lines.append(LIBRARY_HEADER.format(
        delay=waveform.DELAY_LEVEL * 100, low=waveform.SLEW_LOW * 100,
        high=waveform.SLEW_HIGH * 100, temp=corner.temp, vdd=corner.vdd, name=name).rstrip("\n"))
    lines += templates(drives, constraints)
    for _, body, _ in cells:
        lines += body
    lines += ["}", ""]
    return "\n".join(lines)
