# Synthetic latch Liberty

# Every table is linear in both indexes, so bilinear lookup at 0.2 ns and 0.02 pF is exact
SLEWS = (0.05, 0.25, 0.5)
LOADS = (0.01, 0.04)
CONSTRAINT_SLEWS = (0.05, 0.5)
VDD = 2.0
AREA = 30.0
LEAKAGE = 20.0
DATA_CAPACITANCE = 0.004
ENABLE_CAPACITANCE = 0.006

ENABLE_ARC = {"cell_rise": lambda slew, load: 0.1 + 0.5 * slew + 3 * load,
              "cell_fall": lambda slew, load: 0.12 + 0.5 * slew + 4 * load,
              "rise_transition": lambda slew, load: 0.05 + 0.2 * slew + 5 * load,
              "fall_transition": lambda slew, load: 0.04 + 0.2 * slew + 4 * load,
              "rise_power": lambda slew, load: 0.010 + 0.01 * slew,
              "fall_power": lambda slew, load: 0.016 + 0.01 * slew}
DATA_ARC = {"cell_rise": lambda slew, load: 0.15 + 0.4 * slew + 3 * load,
            "cell_fall": lambda slew, load: 0.17 + 0.4 * slew + 3 * load,
            "rise_transition": lambda slew, load: 0.05 + 0.2 * slew + 5 * load,
            "fall_transition": lambda slew, load: 0.04 + 0.2 * slew + 4 * load,
            "rise_power": lambda slew, load: 0.011 + 0.01 * slew,
            "fall_power": lambda slew, load: 0.013 + 0.01 * slew}

# Constraints take the data slew first and the enable slew second. At 0.2 ns on both the larger
# setup is 0.20 ns and the smaller 0.16 ns, the larger hold -0.08 ns and the smaller -0.12 ns.
LARGER_SETUP = lambda data, enable: 0.14 + 0.2 * data + 0.1 * enable
SMALLER_SETUP = lambda data, enable: 0.10 + 0.2 * data + 0.1 * enable
LARGER_HOLD = lambda data, enable: -0.06 + 0.1 * data - 0.2 * enable
SMALLER_HOLD = lambda data, enable: -0.10 + 0.1 * data - 0.2 * enable
PULSE = lambda slew: 0.3 + 0.5 * slew     # 0.4 ns at 0.2 ns


def values(formula, rows, columns):
    lines = [", ".join(f"{formula(row, column):.10g}" for column in columns) for row in rows]
    return ", \\\n            ".join(f'"{line}"' for line in lines)


def table(name, template, formula, rows, columns):
    return (f"        {name} ({template}) {{\n"
            f"          values ( \\\n            {values(formula, rows, columns)} \\\n          );\n"
            f"        }}\n")


def arc(related, sense, kind, formulas):
    timing = "".join(table(name, "delay_3x2", formulas[name], SLEWS, LOADS)
                     for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    power = "".join(table(name, "energy_3x2", formulas[name], SLEWS, LOADS) for name in ("rise_power", "fall_power"))
    return (f'      timing () {{\n        related_pin : "{related}";\n        timing_sense : {sense};\n'
            f"        timing_type : {kind};\n{timing}      }}\n"
            f'      internal_power () {{\n        related_pin : "{related}";\n{power}      }}\n')


def constraint(related, kind, rise, fall):
    tables = (table("rise_constraint", "constraint_2x2", rise, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)
              + table("fall_constraint", "constraint_2x2", fall, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS))
    return (f'      timing () {{\n        related_pin : "{related}";\n        timing_type : {kind}_falling;\n'
            f"{tables}      }}\n")


def templates():
    slews = ", ".join(f"{slew:g}" for slew in SLEWS)
    loads = ", ".join(f"{load:g}" for load in LOADS)
    constrained = ", ".join(f"{slew:g}" for slew in CONSTRAINT_SLEWS)
    return (f"  lu_table_template (delay_3x2) {{\n    variable_1 : input_net_transition;\n"
            f'    variable_2 : total_output_net_capacitance;\n    index_1 ("{slews}");\n    index_2 ("{loads}");\n  }}\n'
            f"  power_lut_template (energy_3x2) {{\n    variable_1 : input_transition_time;\n"
            f'    variable_2 : total_output_net_capacitance;\n    index_1 ("{slews}");\n    index_2 ("{loads}");\n  }}\n'
            f"  lu_table_template (constraint_2x2) {{\n    variable_1 : constrained_pin_transition;\n"
            f'    variable_2 : related_pin_transition;\n    index_1 ("{constrained}");\n'
            f'    index_2 ("{constrained}");\n  }}\n'
            f"  lu_table_template (pulse_2) {{\n    variable_1 : constrained_pin_transition;\n"
            f'    index_1 ("{constrained}");\n  }}\n')


def cell(name, enable="WE", rise_larger=True):
    """Liberty text of one latch; rise_larger gives the larger setup to a rising data edge and the
    larger hold to a falling one, and the other way round without it."""
    setup = (LARGER_SETUP, SMALLER_SETUP) if rise_larger else (SMALLER_SETUP, LARGER_SETUP)
    hold = (SMALLER_HOLD, LARGER_HOLD) if rise_larger else (LARGER_HOLD, SMALLER_HOLD)
    pulse = ", ".join(f"{PULSE(slew):.10g}" for slew in CONSTRAINT_SLEWS)
    return (f"  cell ({name}) {{\n    area : {AREA:g};\n    cell_leakage_power : {LEAKAGE:g};\n"
            f'    pin (D) {{\n      direction : input;\n      capacitance : {DATA_CAPACITANCE:g};\n'
            + constraint(enable, "setup", *setup) + constraint(enable, "hold", *hold) +
            "    }\n"
            f"    pin ({enable}) {{\n      direction : input;\n      clock : true;\n"
            f"      capacitance : {ENABLE_CAPACITANCE:g};\n"
            f'      timing () {{\n        related_pin : "{enable}";\n        timing_type : min_pulse_width;\n'
            f'        rise_constraint (pulse_2) {{\n          values ("{pulse}");\n        }}\n      }}\n'
            "    }\n"
            '    pin (Q) {\n      direction : output;\n      function : "IQ";\n'
            + arc(enable, "non_unate", "rising_edge", ENABLE_ARC)
            + arc("D", "positive_unate", "combinational", DATA_ARC) +
            "    }\n"
            f'    latch (IQ, IQN) {{\n      enable : "{enable}";\n      data_in : "D";\n    }}\n'
            "  }\n")


def library(cells, extra_templates=""):
    return ("/* synthetic latches */\n"
            "library (synthetic) {\n"
            "  delay_model : table_lookup;\n"
            "  capacitive_load_unit (1,pf);\n"
            '  leakage_power_unit : "1pW";\n'
            '  time_unit : "1ns";\n'
            '  voltage_unit : "1V";\n'
            "  nom_temperature : 25;\n"
            f"  nom_voltage : {VDD:g};\n"
            + extra_templates + templates() + "".join(cells) + "}\n")
