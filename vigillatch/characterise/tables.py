# Table grids and ngspice decks

import pathlib

SLEWS = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)               # ns, 20% to 80% of the input
LOADS = (0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16)         # pF for drive 1
CAPACITANCE_POINT = (2, 0)      # slew and load indices where input charge is read
RAMP_SHARE = 0.6                # a straight ramp covers 20% to 80% in 0.6 of its length
START = 50e-12                  # s before the input edge begins
SETTLE = 2e-9                   # s after the ramp, plus RESISTANCE times the load
RESISTANCE = 30e3               # ohm for drive 1, four times the slowest corner's 6.8 kohm
EDGE_RESISTANCE = 2.5e3         # ohm for drive 1, output 20% to 80% over load, under ff's 3.3 kohm
FINEST_STEP = 2.5e-12           # s, floor of the largest step, a quarter of the fastest output edge
COARSEST_STEP = 10e-12          # s, cap of the largest step, for light loads after slow ramps
EDGE_STEPS = 40                 # largest steps across the slower of the input ramp and the output edge
OPTIONS = ".option klu method=gear reltol=1e-4"


def check_index(values, name):
    """A table index must hold positive, strictly increasing values."""
    values = list(values)
    if len(values) < 2:
        raise ValueError(f"{name}: an index needs at least two values")
    if any(value <= 0 for value in values):
        raise ValueError(f"{name}: index values must be positive")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"{name}: index {values} is not increasing")
    return tuple(values)


def loads(drive):
    return check_index((round(load * drive, 6) for load in LOADS), f"loads of drive {drive}")


def window(slew_ns, load_pf, drive):
    """Ramp length, stop time and largest step of the transient at one table point, in s."""
    ramp = slew_ns * 1e-9 / RAMP_SHARE
    stop = START + ramp + SETTLE + RESISTANCE * load_pf * 1e-12 / drive

    # Pace the step by the slower of the input ramp and the output edge. The ramp's corners are
    # breakpoints, so a fast ramp alone needs no fine step, and a heavy load slows the output
    edge = EDGE_RESISTANCE * load_pf * 1e-12 / drive
    step = max(FINEST_STEP, min(max(ramp, edge) / EDGE_STEPS, COARSEST_STEP))
    return ramp, stop, step


def subcircuit_line(circuit):
    ports = " ".join(port.name for port in circuit.ports)
    return f"xdut {ports} {circuit.name}"


def supplies(circuit, corner):
    lines = []
    for port in circuit.ports:
        if port.use == "power":
            lines.append(f"v{port.name} {port.name} 0 {corner.vdd:g}")
        elif port.use == "ground":
            lines.append(f"v{port.name} {port.name} 0 0")
    return lines


def power_port(circuit):
    names = [port.name for port in circuit.ports if port.use == "power"]
    if len(names) != 1:
        raise ValueError(f"{circuit.name}: expected one power port, found {names}")
    return names[0]


def arc_deck(circuit, netlist, corner, arc, input_rises, drive, points):
    """One deck that runs every (slew, load) point of an arc's table; points holds index pairs."""
    vdd = corner.vdd
    low, high = (0.0, vdd) if input_rises else (vdd, 0.0)
    supply = power_port(circuit)
    lines = [f"* {circuit.name} {arc.related} to {arc.output} at {corner.name}: "
             f"written by vigillatch.characterise"]
    lines += corner.header()
    lines += [f".include {pathlib.Path(netlist).resolve()}",
              f".param slew=1e-10 load=1e-15 start={START:g}",
              subcircuit_line(circuit)]
    lines += supplies(circuit, corner)
    lines.append(f"v{arc.related} {arc.related} 0 pwl(0 {low:g} {{start}} {low:g} "
                 f"{{start+slew/{RAMP_SHARE}}} {high:g})")
    for pin, level in sorted(arc.side.items()):
        lines.append(f"v{pin} {pin} 0 {level * vdd:g}")
    lines += [f"cload {arc.output} 0 {{load}}", OPTIONS, ".control", "set wr_singlescale"]

    table_loads = loads(drive)
    for i, j in points:
        ramp, stop, step = window(SLEWS[i], table_loads[j], drive)
        lines += [f"alterparam slew={SLEWS[i] * 1e-9:.6g}",
                  f"alterparam load={table_loads[j] * 1e-12:.6g}",
                  "reset",
                  f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                  f"wrdata {point_file(i, j)} v({arc.related}) v({arc.output}) "
                  f"i(v{supply}) i(v{arc.related})",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def point_file(i, j):
    return f"point_{i}_{j}.txt"


def leakage_deck(circuit, netlist, corner, states):
    """One deck with an operating point for each input state; states are dicts of pin to 0 or 1."""
    inputs = circuit.signal_inputs()
    lines = [f"* {circuit.name} leakage at {corner.name}: written by vigillatch.characterise"]
    lines += corner.header()
    lines += [f".include {pathlib.Path(netlist).resolve()}",
              ".param " + " ".join(f"level_{pin}=0" for pin in inputs),
              subcircuit_line(circuit)]
    lines += supplies(circuit, corner)
    lines += [f"v{pin} {pin} 0 {{level_{pin}}}" for pin in inputs]
    lines += [OPTIONS, ".control"]
    sources = [(port.name, f"{corner.vdd:g}") for port in circuit.ports if port.use == "power"]
    for k, state in enumerate(states):
        lines += [f"alterparam level_{pin}={state[pin] * corner.vdd:g}" for pin in inputs]
        lines += ["reset", "op"]
        terms = [f"{level} * i(v{name})" for name, level in sources]
        terms += [f"{state[pin] * corner.vdd:g} * i(v{pin})" for pin in inputs]
        lines += [f"let leak_{k} = -({' + '.join(terms)})", f"print leak_{k}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)
