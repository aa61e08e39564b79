# Latch decks, searches and measurements

import itertools
import pathlib

import numpy

from vigillatch import ngspice
from vigillatch.characterise import tables, waveform

CONSTRAINT_POSITIONS = (0, 3, 6)    # slew positions of the constraint grids
SETUP_SLEW = tables.SLEWS[tables.CAPACITANCE_POINT[0]]    # ns, edges that prepare a run
PREPARE = 1e-9                  # s between the edges that prepare a run
SETTLE = 1e-9                   # s after the last edge of a constraint or pulse run, ample at ss
CLEAR = 0.1e-9                  # s between a bracket's failing end and the enable edge
REACH = 1e-9                    # s between a bracket's passing end and the enable edge, 5 times ss's need
RESOLUTION = 1e-12              # s, bracket width at which a search stops, half the least margin
RESOLUTION_SHARE = 0.005        # of the passing end, a wider stop for large values, half the margin's share
CONSTRAINT_STEP = 20e-12        # s, largest step of a constraint or pulse run; 50 ps moves results 5 ps
MARGIN = 2e-12                  # s, and MARGIN_SHARE of its size, added on the passing side
MARGIN_SHARE = 0.01             # of every boundary found
SHORT = 0.3                     # a value cut by this share of its size must fail
LEAST_CUT = 10e-12              # s, least cut, so that a boundary near zero is still held tight
CAPTURED = 0.1                  # Q ends within this share of VDD of its rail
STAND = 0.5                     # in a hold run, Q moves at most this share of VDD from its rail
KINDS = ("setup", "hold")
SHORTEST_PULSE = 1e-12           # s, a pulse that writes nothing
FLAT = 1e-13                     # s, top of a pulse narrower than its edges


class SearchError(RuntimeError):
    pass


def constraint_slews():
    return tuple(tables.SLEWS[k] for k in CONSTRAINT_POSITIONS)


def ramp(slew_ns):
    return slew_ns * 1e-9 / tables.RAMP_SHARE


def deck_head(circuit, netlist, corner, latch, title, parameters=None):
    others = set(circuit.signal_inputs()) - set(latch.inputs())
    if others:
        raise ValueError(f"{circuit.name}: inputs {sorted(others)} are not the latch's")
    lines = [f"* {circuit.name} {title} at {corner.name}: written by vigillatch.characterise"]
    lines += corner.header()
    lines.append(f".include {pathlib.Path(netlist).resolve()}")
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    lines.append(tables.subcircuit_line(circuit))
    lines += tables.supplies(circuit, corner)
    return lines


def pwl(*corners):
    """A pwl source text from (time, level) pairs; times may be brace expressions."""
    return "pwl(" + " ".join(f"{time} {level:g}" for time, level in corners) + ")"


def source(pin, corners):
    """A pwl source on pin from (time in s, level in V) pairs."""
    return f"v{pin} {pin} 0 " + pwl(*((f"{time:.9g}", level) for time, level in corners))


def alter(pin, corners):
    """Control line that gives the source on pin a new pwl.

    Runs change their sources with alter rather than alterparam, because the reset that alterparam
    needs sets up every device again, which took about 35 ms a run for a 22-device latch."""
    return f"alter @v{pin}[pwl] = [ " + " ".join(f"{time:.9g} {level:g}" for time, level in corners) + " ]"


def prepared_data(latch, old, vdd):
    """Corners of the data sources that hold the old value while it is stored and change to the new
    one PREPARE later, while the enable is low."""
    change = tables.START + PREPARE
    fast = ramp(SETUP_SLEW)
    return {pin: [(0, level * vdd), (change, level * vdd), (change + fast, (1 - level) * vdd)]
            for pin, level in latch.data_levels(old).items()}


def held_data(latch, new, vdd):
    """Corners of the data sources that carry the new value from the start."""
    return {pin: [(0, level * vdd), (tables.START, level * vdd)] for pin, level in latch.data_levels(new).items()}


def steer(latch, old, vdd):
    """Nodeset of the storage nets at the old value.

    A run whose enable starts high has one operating point, which a cold guess reaches only after some
    170 to 214 Newton iterations. A run whose enable starts low holds either value, and the nodeset
    chooses it."""
    return nodeset(latch, f"{old * vdd:g}", f"{(1 - old) * vdd:g}")


def nodeset(latch, true_level, inverse_level):
    """Nodeset line of the storage nets and their followers, with levels as text."""
    true, inverse = latch.nodes
    levels = [(true, true_level), (inverse, inverse_level)] + [(net, inverse_level) for net in latch.followers]
    return ".nodeset " + " ".join(f"v(xdut.{net})={level}" for net, level in levels)


# transition tables

def enable_edge():
    """Time at which the measured enable edge begins, after the stored value is written."""
    return tables.START + 2 * PREPARE


def written_first(point):
    """Whether an enable run writes the old value before its measured edge.

    Only the point at which input charge is read does, because the falling enable and the data change
    give the enable's fall capacitance and the data capacitance. Every other point starts with the old
    value held and the new data set, and saves the 2 ns that the writing takes in each run."""
    return tuple(point) == tables.CAPACITANCE_POINT


def measured_edge(latch, related, point):
    """Time at which the measured edge of a transition run begins."""
    return enable_edge() if related == latch.enable and written_first(point) else tables.START


def transition_deck(circuit, netlist, corner, latch, related, output_rises, drive, points):
    """One deck for every (slew, load) point of the enable or the data arc."""
    vdd = corner.vdd
    old = 0 if output_rises else 1
    supply = tables.power_port(circuit)
    title = f"{related} to {latch.output}, output {'rise' if output_rises else 'fall'}"
    lines = deck_head(circuit, netlist, corner, latch, title)
    vectors = [f"v({related})", f"v({latch.output})", f"i(v{supply})", f"i(v{related})"]

    if related == latch.enable:
        vectors += [f"i(v{pin})" for pin in latch.data_levels(0)]
        fast = ramp(SETUP_SLEW)

        # Write the old value, disable, set the new data and enable again, or start from the old value held
        def shapes(point):
            edge = measured_edge(latch, related, point)
            rise = [(edge, 0), (edge + ramp(tables.SLEWS[point[0]]), vdd)]
            if written_first(point):
                sources = {latch.enable: [(0, vdd), (tables.START, vdd), (tables.START + fast, 0)] + rise}
                sources.update(prepared_data(latch, old, vdd))
            else:
                sources = {latch.enable: [(0, 0)] + rise}
                sources.update(held_data(latch, 1 - old, vdd))
            return sources
    elif related == latch.data:
        # Switch the data and its complement together while enabled
        lines.append(f"v{latch.enable} {latch.enable} 0 {vdd:g}")

        def shapes(point):
            return {pin: [(0, level * vdd), (tables.START, level * vdd),
                          (tables.START + ramp(tables.SLEWS[point[0]]), (1 - level) * vdd)]
                    for pin, level in latch.data_levels(old).items()}
    else:
        raise ValueError(f"{related} is neither the enable nor the data pin of the latch")

    if not points:
        raise ValueError("a transition deck needs at least one table point")
    table_loads = tables.loads(drive)
    lines += [source(pin, corners) for pin, corners in shapes(points[0]).items()]
    lines += [f"cload {latch.output} 0 {table_loads[points[0][1]] * 1e-12:.6g}", steer(latch, old, vdd),
              tables.OPTIONS, ".control", "set wr_singlescale"]

    for i, j in points:
        _, stop, largest = tables.window(tables.SLEWS[i], table_loads[j], drive)
        begin = measured_edge(latch, related, (i, j)) - tables.START
        lines += [alter(pin, corners) for pin, corners in shapes((i, j)).items()]
        lines += [f"alter cload = {table_loads[j] * 1e-12:.6g}",
                  f"tran {largest:.4g} {begin + stop:.6g} 0 {largest:.4g}",
                  f"wrdata {tables.point_file(i, j)} {' '.join(vectors)}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def columns(latch, related):
    """Vectors that a transition run writes after time: 4, and the data currents of an enable run."""
    return 4 + (len(latch.data_levels(0)) if related == latch.enable else 0)


def measure_transition(folder, points, corner, latch, related, output_rises):
    """Edge of each table point, measured from START before the related edge begins."""
    enable = related == latch.enable
    input_rises = True if enable else output_rises
    edges = {}
    for i, j in points:
        begin = measured_edge(latch, related, (i, j)) - tables.START
        path = pathlib.Path(folder) / tables.point_file(i, j)
        data = ngspice.waveform(path, columns(latch, related))
        data = data[data[:, 0] >= begin - 1e-15]
        if data.shape[0] < 3:
            raise ngspice.SpiceError(f"{path}: no data after {begin:.4g} s")
        try:
            edges[(i, j)] = waveform.measure(data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4],
                                             corner.vdd, input_rises, output_rises, capacitive=enable)
        except waveform.EdgeError as error:
            raise waveform.EdgeError(f"{path}: {error}") from None
    return edges


def charge(time, current, rises, where):
    """Charge that a source delivers over an edge, which must have the sign of the edge."""
    delivered = -numpy.trapezoid(current, time)
    if (delivered > 0) != rises:
        raise waveform.EdgeError(f"{where}: input charge {delivered:.4g} C has the wrong sign for the edge")
    return delivered


def preparing_charges(folder, point, latch, output_rises):
    """Charges of the enable's fall and of each data pin's change while disabled, in an enable run.

    Returns pin to (charge, rises)."""
    path = pathlib.Path(folder) / tables.point_file(*point)
    data = ngspice.waveform(path, columns(latch, latch.enable))
    change = tables.START + PREPARE
    fall = data[data[:, 0] <= change + 1e-15]
    held_data = data[(data[:, 0] >= change - 1e-15) & (data[:, 0] <= enable_edge() + 1e-15)]
    if fall.shape[0] < 3 or held_data.shape[0] < 3:
        raise ngspice.SpiceError(f"{path}: too few samples before the enable edge")
    charges = {latch.enable: (charge(fall[:, 0], fall[:, 4], False, path), False)}
    old = 0 if output_rises else 1
    for column, (pin, level) in enumerate(latch.data_levels(old).items(), start=5):
        rises = level == 0
        charges[pin] = (charge(held_data[:, 0], held_data[:, column], rises, path), rises)
    return charges


# constraint runs

def constraint_timing(kind, data_slew, enable_slew, offset):
    """Enable edge middle, data middle and stop time of one constraint trial, in s.

    Setup data arrives offset before the falling enable edge, and hold data changes offset after it."""
    if kind not in KINDS:
        raise ValueError(f"unknown constraint {kind}")
    sign = -1 if kind == "setup" else 1
    data_half, enable_half = ramp(data_slew) / 2, ramp(enable_slew) / 2
    edge = tables.START + max(enable_half, data_half - sign * offset)
    middle = edge + sign * offset
    stop = max(edge + enable_half, middle + data_half) + SETTLE
    return edge, middle, stop


def constraint_bracket(kind, data_slew, enable_slew):
    """Failing and passing ends of the search for one grid point."""
    reach = (ramp(data_slew) + ramp(enable_slew)) / 2
    if kind == "setup":
        return -(reach + CLEAR), reach + REACH
    return -(reach + REACH), reach + CLEAR


def expected_end(kind, data_rises):
    """Value that Q must hold at the end: the new data after setup, the captured data after hold."""
    first = 0 if data_rises else 1
    return 1 - first if kind == "setup" else first


def constraint_shapes(latch, kind, first, vdd, data_slew, enable_slew, offset):
    """Source corners of one constraint trial, and its stop time."""
    edge, middle, stop = constraint_timing(kind, data_slew, enable_slew, offset)
    data_half, enable_half = ramp(data_slew) / 2, ramp(enable_slew) / 2
    shapes = {latch.enable: [(0, vdd), (edge - enable_half, vdd), (edge + enable_half, 0)]}
    for pin, level in latch.data_levels(first).items():
        shapes[pin] = [(0, level * vdd), (middle - data_half, level * vdd), (middle + data_half, (1 - level) * vdd)]
    return shapes, stop


def constraint_deck(circuit, netlist, corner, latch, kind, data_rises, drive, trials):
    """One deck that runs every trial (data slew, enable slew, offset) and prints Q at its end."""
    vdd = corner.vdd
    first = 0 if data_rises else 1
    title = f"{kind} of {latch.data} {'rise' if data_rises else 'fall'}"
    lines = deck_head(circuit, netlist, corner, latch, title)
    if not trials:
        raise ValueError("a constraint deck needs at least one trial")
    shapes = [constraint_shapes(latch, kind, first, vdd, *trial) for trial in trials]
    lines += [source(pin, corners) for pin, corners in shapes[0][0].items()]
    load = tables.loads(drive)[0]
    lines += [f"cload {latch.output} 0 {load * 1e-12:.6g}", steer(latch, first, vdd), tables.OPTIONS,
              ".control"]

    for k, (sources, stop) in enumerate(shapes):
        lines += [alter(pin, corners) for pin, corners in sources.items()]
        lines += trial_run(k, latch.output, stop, extremes=True)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def trial_run(k, output, stop, extremes=False, opening=False):
    """Control lines that run trial k after its sources are set and print the output at its end,
    with its highest and lowest level if extremes and its first level if opening."""
    names = [f"end_{k}"] + ([f"top_{k}", f"bottom_{k}"] if extremes else []) + ([f"start_{k}"] if opening else [])
    lines = [f"tran {CONSTRAINT_STEP:.4g} {stop:.6g} 0 {CONSTRAINT_STEP:.4g}",
             f"let end_{k} = v({output})[length(v({output})) - 1]"]
    if extremes:
        lines += [f"let top_{k} = vecmax(v({output}))", f"let bottom_{k} = vecmin(v({output}))"]
    if opening:
        lines.append(f"let start_{k} = v({output})[0]")
    return lines + [f"print {' '.join(names)}", "destroy all"]


def held(level, expected, vdd):
    return abs(level - expected * vdd) <= CAPTURED * vdd


def passed(kind, expected, end, top, bottom, vdd):
    """Setup passes when Q ends at the new value; hold when Q ends at the captured value and
    never moves more than STAND of its swing away from it."""
    if not held(end, expected, vdd):
        return False
    if kind == "setup":
        return True
    moved = vdd - bottom if expected else top
    return moved <= STAND * vdd


def bisect(evaluate, brackets, resolution=RESOLUTION, idle=None, share=0.0):
    """Boundary of each point by bisection, as the passing end of a bracket narrower than resolution,
    or than share of the passing end's size if that is more.

    brackets maps a point to its (failing, passing) ends, in either order of size. evaluate takes a
    list of (point, value) and returns one pass or fail for each, so a round can run as one process.
    idle, if given, takes the brackets and returns the points that need no more halving; those keep
    the passing end that they have."""
    if resolution <= 0:
        raise ValueError(f"resolution {resolution} is not positive")
    brackets = {point: (float(fail), float(good)) for point, (fail, good) in brackets.items()}
    if any(fail == good for fail, good in brackets.values()):
        raise ValueError("a bracket has equal ends")

    # check both ends of every bracket
    trials = [(point, end) for point, ends in brackets.items() for end in ends]
    outcome = list(evaluate(trials))
    if len(outcome) != len(trials):
        raise SearchError(f"{len(outcome)} outcomes for {len(trials)} trials")
    for (point, value), passed, should in zip(trials, outcome, [False, True] * len(brackets)):
        if bool(passed) != should:
            raise SearchError(f"point {point} {'passes' if passed else 'fails'} at the bracket end {value:.4g}")

    # halve every bracket until it is narrow enough
    while True:
        resting = idle(brackets) if idle else set()
        open_points = [point for point, (fail, good) in brackets.items()
                       if abs(good - fail) > max(resolution, share * abs(good)) and point not in resting]
        if not open_points:
            break
        trials = [(point, 0.5 * sum(brackets[point])) for point in open_points]
        outcome = list(evaluate(trials))
        if len(outcome) != len(trials):
            raise SearchError(f"{len(outcome)} outcomes for {len(trials)} trials")
        for (point, middle), passed in zip(trials, outcome):
            fail, good = brackets[point]
            brackets[point] = (fail, middle) if passed else (middle, good)
    return {point: good for point, (_, good) in brackets.items()}


def widened(boundary, direction):
    """A boundary moved by the margin towards the passing side (direction is +1 or -1)."""
    return boundary + direction * (MARGIN + MARGIN_SHARE * abs(boundary))


def shortened(value, direction):
    """The value cut by SHORT of its size, or by LEAST_CUT if that is more, towards the failing side
    (direction is +1 or -1).

    A setup or hold near zero moves by less than the margin when it is cut by a share alone, so it
    could never fail."""
    return value - direction * max(SHORT * abs(value), LEAST_CUT)


def confirm(evaluate, values, direction):
    """Each value must pass, and fail once shortened."""
    trials = [(point, value) for point, value in values.items()]
    trials += [(point, shortened(value, direction)) for point, value in values.items()]
    outcome = list(evaluate(trials))
    if len(outcome) != len(trials):
        raise SearchError(f"{len(outcome)} outcomes for {len(trials)} trials")
    count = len(values)
    for (point, value), passed in zip(trials[:count], outcome[:count]):
        if not passed:
            raise SearchError(f"point {point} fails at its own value {value:.4g}")
    for (point, value), passed in zip(trials[count:], outcome[count:]):
        if passed:
            raise SearchError(f"point {point} still passes at {value:.4g}, shortened from {values[point]:.4g}")


def run_constraint(folder, corner, circuit, netlist, latch, kind, data_rises, drive):
    """Setup or hold of one data edge on the 3x3 grid, in s; index_1 data slew, index_2 enable slew."""
    slews = constraint_slews()
    folder = pathlib.Path(folder)
    expected = expected_end(kind, data_rises)
    rounds = itertools.count()

    def evaluate(trials):
        number = next(rounds)
        where = folder / f"round_{number:02d}"
        runs = [(slews[i], slews[j], offset) for (i, j), offset in trials]
        log = ngspice.run(constraint_deck(circuit, netlist, corner, latch, kind, data_rises, drive, runs),
                          where)
        names = [f"{name}_{k}" for k in range(len(runs)) for name in ("end", "top", "bottom")]
        levels = ngspice.printed(log, names, where)
        return [passed(kind, expected, levels[f"end_{k}"], levels[f"top_{k}"], levels[f"bottom_{k}"],
                       corner.vdd) for k in range(len(runs))]

    points = [(i, j) for i in range(len(slews)) for j in range(len(slews))]
    brackets = {(i, j): constraint_bracket(kind, slews[i], slews[j]) for i, j in points}
    boundaries = bisect(evaluate, brackets, share=RESOLUTION_SHARE)
    values = {point: widened(boundary, +1) for point, boundary in boundaries.items()}
    confirm(evaluate, values, +1)
    return [[values[(i, j)] for j in range(len(slews))] for i in range(len(slews))]


# enable pulse width

def pulse_shape(enable_slew, width):
    """Corners of an enable pulse from its start, as (time, share of VDD), with width
    taken between its 50% points."""
    rise = ramp(enable_slew)
    if width >= rise:
        return [(0.0, 0.0), (rise, 1.0), (width, 1.0), (width + rise, 0.0)]

    # a pulse narrower than its edges peaks where the two ramps meet
    peak = (rise + width) / 2
    return [(0.0, 0.0), (peak, peak / rise), (peak + FLAT, peak / rise), (rise + width, 0.0)]


def pulse_deck(circuit, netlist, corner, latch, data, drive, trials):
    """One deck that holds the other value with the new data set, and runs each trial
    (enable slew, width) as one enable pulse, printing Q at its start and at its end."""
    vdd = corner.vdd
    title = f"{latch.enable} pulse writing {data}"
    lines = deck_head(circuit, netlist, corner, latch, title)

    def shape(enable_slew, width):
        return [(0, 0)] + [(tables.START + time, level * vdd) for time, level in pulse_shape(enable_slew, width)]

    if not trials:
        raise ValueError("a pulse deck needs at least one trial")
    lines.append(source(latch.enable, shape(*trials[0])))
    lines += [source(pin, corners) for pin, corners in held_data(latch, data, vdd).items()]
    lines += [f"cload {latch.output} 0 {tables.loads(drive)[0] * 1e-12:.6g}", steer(latch, 1 - data, vdd),
              tables.OPTIONS, ".control"]

    for k, (enable_slew, width) in enumerate(trials):
        corners = shape(enable_slew, width)
        lines += [alter(latch.enable, corners), *trial_run(k, latch.output, corners[-1][0] + SETTLE, opening=True)]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_pulse(folder, corner, circuit, netlist, latch, drive):
    """Least enable pulse, 50% to 50%, that writes either value, at each constraint slew, in s."""
    slews = constraint_slews()
    folder = pathlib.Path(folder)
    rounds = itertools.count()

    def evaluate(trials):
        number = next(rounds)
        outcome = {}
        for data in (0, 1):
            where = folder / f"round_{number:02d}_write_{data}"
            runs = [(slews[i], width) for (i, written), width in trials if written == data]
            if not runs:
                continue
            log = ngspice.run(pulse_deck(circuit, netlist, corner, latch, data, drive, runs), where)
            names = [f"{name}_{k}" for k in range(len(runs)) for name in ("start", "end")]
            levels = ngspice.printed(log, names, where)
            opened = [k for k in range(len(runs)) if not held(levels[f"start_{k}"], 1 - data, corner.vdd)]
            if opened:
                raise SearchError(f"{where}: trial {opened[0]} starts with {latch.output} at "
                                  f"{levels[f'start_{opened[0]}']:.4g} V, not holding {1 - data}")
            outcome[data] = [held(levels[f"end_{k}"], data, corner.vdd) for k in range(len(runs))]
        passes = []
        for (i, written), _ in trials:
            passes.append(outcome[written].pop(0))
        return passes

    points = [(i, data) for i in range(len(slews)) for data in (0, 1)]
    brackets = {point: (SHORTEST_PULSE, ramp(slews[point[0]]) + REACH) for point in points}
    boundaries = bisect(evaluate, brackets, idle=outclassed, share=RESOLUTION_SHARE)
    values = {i: widened(max(boundaries[(i, 0)], boundaries[(i, 1)]), +1) for i in range(len(slews))}

    # every value writes both data; a value cut by SHORT must fail where it stays longer than its edges
    confirm_pulse(evaluate, values, slews)
    return [values[i] for i in range(len(slews))]


def outclassed(brackets):
    """Pulse points (slew position, data) whose passing end lies at or under the failing end of the
    other data, which then sets the width alone and is the only one worth halving."""
    return {(i, data) for (i, data), (_, good) in brackets.items() if good <= brackets[(i, 1 - data)][0]}


def confirm_pulse(evaluate, values, slews):
    trials = [((i, data), value) for i, value in values.items() for data in (0, 1)]
    short = [((i, data), shortened(value, +1)) for i, value in values.items() for data in (0, 1)
             if shortened(value, +1) > ramp(slews[i])]
    outcome = list(evaluate(trials + short))
    if len(outcome) != len(trials) + len(short):
        raise SearchError(f"{len(outcome)} outcomes for {len(trials) + len(short)} trials")
    for (point, value), passed in zip(trials, outcome):
        if not passed:
            raise SearchError(f"pulse {point} fails at its own width {value:.4g}")
    written = {}
    for (point, value), passed in zip(short, outcome[len(trials):]):
        written.setdefault(point[0], []).append(passed)
    for i, results in written.items():
        if all(results):
            raise SearchError(f"a pulse at slew {slews[i]} ns still writes both values "
                              f"{SHORT:.0%} short of {values[i]:.4g}")


# leakage states

def leakage_states(latch):
    """Every legal input state with each value that it can hold, as levels of pins and output."""
    states = []
    for enable in (0, 1):
        for data in (0, 1):
            for stored in ((data,) if enable else (0, 1)):
                state = {latch.enable: enable, latch.output: stored}
                state.update(latch.data_levels(data))
                states.append(state)
    return states


def leakage_deck(circuit, netlist, corner, latch, states):
    """One deck with an operating point for each state, steered to its stored value by a nodeset."""
    vdd = corner.vdd
    inputs = latch.inputs()
    parameters = {f"level_{pin}": 0 for pin in inputs}
    parameters["stored"] = 0
    lines = deck_head(circuit, netlist, corner, latch, "leakage", parameters)
    lines += [f"v{pin} {pin} 0 {{level_{pin}}}" for pin in inputs]
    lines += [nodeset(latch, "{stored}", f"{{{vdd:g}-stored}}"), tables.OPTIONS, ".control"]
    supplies = [port.name for port in circuit.ports if port.use == "power"]
    for k, state in enumerate(states):
        lines += [f"alterparam level_{pin}={state[pin] * vdd:g}" for pin in inputs]
        lines += [f"alterparam stored={state[latch.output] * vdd:g}", "reset", "op"]
        terms = [f"{vdd:g} * i(v{name})" for name in supplies]
        terms += [f"{state[pin] * vdd:g} * i(v{pin})" for pin in inputs]
        lines += [f"let leak_{k} = -({' + '.join(terms)})", f"print leak_{k}",
                  f"let out_{k} = v({latch.output})", f"print out_{k}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_values(log, states, latch, vdd, where):
    """Leakage in W of each state, keyed by its position; a state whose output is wrong fails."""
    names = [f"leak_{k}" for k in range(len(states))] + [f"out_{k}" for k in range(len(states))]
    values = ngspice.printed(log, names, where)
    leakage = {}
    for k, state in enumerate(states):
        if not held(values[f"out_{k}"], state[latch.output], vdd):
            raise SearchError(f"{where}: state {k} holds {latch.output} at {values[f'out_{k}']:.4g} V, "
                              f"not {state[latch.output] * vdd:g} V")
        if values[f"leak_{k}"] <= 0:
            raise ngspice.SpiceError(f"{where}: leakage of state {k} is {values[f'leak_{k}']:.4g} W, "
                                     "not positive")
        leakage[k] = values[f"leak_{k}"]
    return leakage
