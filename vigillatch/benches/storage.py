# Storage bench of the bits

import argparse
import pathlib
import sys

import numpy

from vigillatch import cells, ngspice
from vigillatch.benches import butterfly, mismatch
from vigillatch.benches.bench import CACHE, SUPPLIES, BenchError, cards, context, sampled_cards, subcircuit

STEPS = 250                 # DC points a unit of the path variable s
FINE = 4                    # times the points of a run made again
SWEEP = 1.0                 # s, a butterfly curve taken at the full step
RETURN, HANDOVER, RESUPPLY = 0.1, 0.02, 0.2     # s, segments between the curves
TRANSIENT_S = -1.0          # s during the transient
# A curve at VDD takes the full step only inside this share of its sweep, where every
# loop of the library jumps, and COARSE times the step elsewhere. The 0.20 V curves
# take the coarse step throughout. A run whose curve steepens outside the window is
# run again at the full step.
WINDOW = (0.4, 0.8)
COARSE = 3
HOLD_LOBE = 0.01            # of VDD, least lobe of a state that holds
RETENTION_VDD = 0.20        # V, retention at the limit
RAMP = 10e-6                # s, power-up ramp of VDD
SETTLE = 1e-6               # s, from a ramp or release to its check
FORCE = 20e-9               # s, nodes held before a release
AVERAGE = 100e-9            # s, IDD is averaged over the end of each settle
# IDD of a settled bit, far above the leakage of vl_stbit_1 (below 1 nA at every
# corner) and far below the tens of uA of a pair held with A and B at one level
LEAKAGE_LIMIT = 100e-9      # A
HIGH, LOW = 0.9, 0.1        # of VDD, settled levels
RETENTION_RANGE = (0.0, 0.4)
RETENTION_STEP = 0.005      # V


# nets that the decks draw beside the bit's own, which no storage net may be named
BENCH_NETS = {"s", "ramp", "supply", "vdd", "vss", "out", "fa_level", "fb_level", "level", "release", "releasing"}


# netlists

def probe_netlist(text, cell, loop):
    """A copy of the cell whose storage nets are ports, so that the deck can force them."""
    ports, body = subcircuit(text, cell)
    nets = {net.lower() for line in body.splitlines() if line[:1] in "XxMmCcRr" for net in line.split()[1:5]}
    missing = [net for net in (*loop.nodes, *loop.inner) if net.lower() not in nets]
    if missing:
        raise BenchError(f"{cell}: the extracted netlist has no net {', '.join(missing)}")
    taken = sorted(net for net in (*loop.nodes, *loop.inner) if net.lower() in BENCH_NETS or net.lower().startswith("hold_"))
    if taken:
        raise BenchError(f"{cell}: storage nets {', '.join(taken)} share a name with a net of the bench")
    named = ports + [*loop.nodes, *loop.inner]
    return f".subckt {cell}_probe {' '.join(named)}\n{body}.ends {cell}_probe\n", ports


# decks

class Path:
    """Breakpoints of every source of the DC path against the sweep variable s.
    A value that a segment does not name holds its last level."""

    def __init__(self, start):
        self.s = 0.0
        self.levels = dict(start)
        self.points = {name: [(TRANSIENT_S, 0.0), (0.0, value)] for name, value in start.items()}
        self.curves = {}
        self.windows = {}
        self.supplies = []          # (s at which the curves of a supply begin, its VDD)

    def segment(self, length, name=None, **targets):
        start = self.s
        self.s = round(self.s + length, 6)
        for key, value in targets.items():
            self.points[key].append((start, self.levels[key]))
            self.points[key].append((self.s, value))
            self.levels[key] = value
        if name:
            self.curves[name] = (start, self.s)

    def sweep(self, name, source, target, plan):
        """One curve: source moves to target in the pieces of plan, each (share of the
        sweep, step relative to the full step). The full-step pieces are kept as the
        curve's windows in s."""
        start, origin, done = self.s, self.levels[source], 0.0
        windows = []
        for share, step in plan:
            begin = self.s
            # whole DC steps, so that the sweep ends on a point
            length = round(SWEEP * (share - done) / step * STEPS) / STEPS
            self.segment(length, **{source: origin + (target - origin) * share})
            if step == 1:
                windows.append((begin, self.s))
            done = share
        self.curves[name] = (start, self.s)
        if windows and len(windows) < len(plan):
            self.windows[name] = windows

    def table(self, name):
        kept = []
        for point in [*self.points[name], (self.s + 1, self.levels[name])]:
            if not kept or point[0] > kept[-1][0]:
                kept.append(point)
        return ", ".join(f"{s:g}, {value:.6g}" for s, value in kept)


# sweep plans: (share of the sweep, step relative to the full step)
UNIFORM = ((1.0, 1),)
WINDOWED = ((WINDOW[0], COARSE), (WINDOW[1], 1), (1.0, COARSE))
COARSE_ONLY = ((1.0, COARSE),)


def held_levels(loop, vdd, a_level):
    levels = {"0": 0.0, "vdd": vdd, "a": a_level * vdd, "b": (1 - a_level) * vdd}
    return {f"hold_{port}": levels[level] for port, level in loop.hold.items()}


def dc_path(loop, supplies):
    """From A forced high at the first supply, take the four butterfly curves at
    each supply in turn, each swept outward from the state that it holds. supplies
    holds (VDD, plan) pairs. Forcing moves between A and B through a conductance
    that is ramped while the forced node stays where it is, so every point starts
    from its neighbour."""
    first = supplies[0][0]
    path = Path({"vdd": first, "fa": first, "fb": 0.0, "ka": 1.0, "kb": 0.0, **held_levels(loop, first, 1)})
    for level, plan in supplies:
        # move to this supply with A forced high
        if level != first:
            path.segment(HANDOVER, **held_levels(loop, path.levels["vdd"], 1))
            path.segment(RESUPPLY, vdd=level, fa=level, **held_levels(loop, level, 1))
        path.supplies.append((path.s, level))
        prefix = f"{level * 1e3:.1f}mV_"

        # A high: A down reading B, back up, hand over to B, B up reading A; then the same from A low
        for state, forced, other in (("high", "a", "b"), ("low", "b", "a")):
            path.segment(HANDOVER, **held_levels(loop, level, state == "high"))
            path.sweep(f"{prefix}{state}_f{forced}", f"f{forced}", 0.0, plan)
            path.segment(RETURN, **{f"f{forced}": level})
            path.segment(HANDOVER, **{f"f{other}": 0.0})
            path.segment(HANDOVER, **{f"k{other}": 1.0})
            path.segment(HANDOVER, **{f"k{forced}": 0.0})
            path.sweep(f"{prefix}{state}_f{other}", f"f{other}", level, plan)
    return path


def path_lines(probe, ports, loop, cell, path, ramp_to=None):
    """The bit with every source a function of the sweep variable s. With ramp_to,
    the supply and the pins held at VDD also ramp in time for the transient, which
    runs at s = TRANSIENT_S, where every source of the path is 0. Every waveform in
    time is gated by s, because the transient operating point that ngspice can fall
    back to in a DC sweep runs the waveforms for 10 us."""
    a, b = loop.nodes
    lines = [probe, f"vs s 0 dc {TRANSIENT_S:g}"]
    ramp = f" + (v(s) < {TRANSIENT_S / 2:g} ? v(ramp) : 0)" if ramp_to else ""
    if ramp_to:
        lines.append(f"vramp ramp 0 dc 0 pwl(0 0 {RAMP:g} {ramp_to:g})")
    lines += [f"bvdd supply 0 v = pwl(v(s), {path.table('vdd')}){ramp}",
              "vidd supply vdd 0", "vvss vss 0 0"]

    # held pins
    for port in ports:
        if port.upper() in SUPPLIES or port == loop.output:
            continue
        if port not in loop.hold:
            raise BenchError(f"pin {port} has no held level")
        follows = ramp if loop.hold[port] == "vdd" else ""
        lines.append(f"bhold_{port} hold_{port} 0 v = pwl(v(s), {path.table('hold_' + port)}){follows}")
    lines.append(instance(ports, loop, cell))

    # A and B forced through conductances of up to 1 S
    for node, force, gain in ((a, "fa", "ka"), (b, "fb", "kb")):
        source = f"{force}_level"
        lines += [f"b{force} {source} 0 v = pwl(v(s), {path.table(force)})",
                  f"b{gain} {node} 0 i = pwl(v(s), {path.table(gain)}) * (v({node}) - v({source}))"]
    return lines


def instance(ports, loop, cell):
    nets = []
    for port in ports:
        if port.upper() in SUPPLIES:
            nets.append(port.lower())
        elif port == loop.output:
            nets.append("out")
        else:
            nets.append(f"hold_{port}")
    nets += [*loop.nodes, *loop.inner]
    return f"xbit {' '.join(nets)} {cell}_probe"


# At 0.2 V and -40 C the devices carry about 1e-16 A, so the default gmin of 1e-12 S
# pulls a high node down, and the default abstol of 1e-12 A accepts any level.
# Both are set to 1e-18 for the DC path, with a shunt as small on every node. The
# transient keeps the defaults, because a cold power-up stalls at the tight ones.
#
# A point at a jump of a Schmitt trigger can still need gmin or source stepping, or
# the transient operating point. Inside a curve such a point can only switch the
# gate early, which shrinks the lobe, or turn back, which voids the curve. Every
# other segment of the path ends with the forced node at a rail, where the loop
# has one solution, so a restart there cannot leave the wrong state behind.
ITERATIONS = ".option itl1=500 itl2=500 rshunt=1e18 method={method}"
# A cold power-up can stall in either integration method, so a stalled transient is
# run again with the other, and then with a largest step of 5 ns. vl_welatch_1 stalled
# on D_N near 1 V of the ramp in 25 of 1,000 samples with gear, one of them with trap
# too, and none of the 25 with gear at 5 ns. Each attempt is (method, largest step in s).
METHODS = (("gear", 20e-9), ("trap", 20e-9), ("gear", 5e-9))
# Above LOW_SUPPLY the abstol is 1e-16 A, because at 1e-18 A Newton failed at ordinary
# points of vl_welatch_1 at tt and ss and fell back to a transient operating point
# that stalled. Every current that sets a level there is far above 1e-16 A.
DC_TOLERANCES = "option gmin=1e-18 abstol={abstol:g}"
LOW_SUPPLY = 1.0            # V
ABSTOL = {"low": 1e-18, "high": 1e-16}      # A
FALLBACKS = ("starting source stepping", "transient op started", "warning: singular matrix")


def stalled(folder):
    log = pathlib.Path(folder) / "deck.log"
    return log.is_file() and "timestep too small" in log.read_text().lower()


class Steep(RuntimeError):
    pass


def simulate(make_deck, read, folder, windowed=False, again=True):
    """Run a deck made by make_deck(steps, method, windowed) and read its figures. A
    run whose transient stalled is run again with the next attempt of METHODS. A
    windowed run whose curve steepens outside its window is run again at the full
    step, and a run whose curve was voided once with FINE times the points, where
    the jumps converge from their neighbours."""
    method, steps = METHODS[0], STEPS
    while True:
        name = f"steps_{steps}{'_windowed' if windowed else ''}"
        where = pathlib.Path(folder) / name
        deck, path = make_deck(steps, method, windowed)
        for attempt, method in enumerate(METHODS):
            if attempt:
                print(f"note: the transient of {where} stalled; running again with method={method[0]} "
                      f"and a largest step of {method[1] * 1e9:g} ns", flush=True)
                where = pathlib.Path(folder) / f"{name}_{method[0]}_{method[1] * 1e9:g}ns"
                deck, path = make_deck(steps, method, windowed)
            try:
                log = ngspice.run(deck, where, stepping=True, singular=True)
                break
            except ngspice.SpiceError:
                if attempt == len(METHODS) - 1 or not stalled(where):
                    raise
        restarts = sum(any(fallback in line.lower() for fallback in FALLBACKS) for line in log.splitlines())
        try:
            figures = read(log, where, path, steps)
        except Steep as error:
            if not windowed:
                raise
            print(f"note: {error}; running again at the full step", flush=True)
            windowed = False
            continue
        except butterfly.CurveError as error:
            if steps != STEPS or not again:
                raise
            print(f"note: {error}; running again with {FINE * STEPS} points a unit", flush=True)
            steps, windowed = FINE * STEPS, False
            continue
        if restarts:
            print(f"note: {restarts} points of {where} met a singular matrix or restarted by source stepping "
                  "or a transient", flush=True)
        return figures


# check times of the transient: after the ramp, after a release low, after a release high
CHECKS = {"up": RAMP + SETTLE, "low": RAMP + 2 * SETTLE, "high": RAMP + 3 * SETTLE}


def release_lines(loop, vdd):
    """Every loop node is forced low, then high, and released each time."""
    low_at, high_at = CHECKS["up"], CHECKS["low"]
    edge = 1e-9
    lines = [f"vlevel level 0 dc 0 pwl(0 0 {high_at:g} 0 {high_at + edge:g} {vdd:g})",
             "vrelease release 0 dc 0 pwl(0 0 "
             + " ".join(f"{start + edge:g} 0 {start + 2 * edge:g} 1 {start + 2 * edge + FORCE:g} 1 "
                        f"{start + 3 * edge + FORCE:g} 0" for start in (low_at, high_at)) + ")"]
    lines += [f"breleasing releasing 0 v = v(s) < {TRANSIENT_S / 2:g} ? v(release) : 0",
              ".model release sw vt=0.5 vh=0 ron=1 roff=1e18"]
    lines += [f"srelease_{net} {net} level releasing 0 release" for net in (*loop.nodes, *loop.inner)]
    return lines


def path_commands(loop, path, steps):
    """One DC sweep for the curves of each supply, with that supply's abstol, appended
    to one file. Each sweep starts with the forced node at a rail."""
    a, b = loop.nodes
    step = 1 / steps
    starts = [0.0] + [start for start, _ in path.supplies[1:]]
    ends = [start - step for start in starts[1:]] + [path.s + step]
    lines = []
    for number, ((start, end), (_, level)) in enumerate(zip(zip(starts, ends), path.supplies)):
        lines += [DC_TOLERANCES.format(abstol=ABSTOL["low" if level < LOW_SUPPLY else "high"]),
                  f"dc vs {start:g} {end:g} {step:g}"]
        if number:
            lines.append("set appendwrite")
        lines.append(f"wrdata path.txt v(s) v({a}) v({b}) v(vdd)")
    return lines


def sample_deck(header_path, probe, ports, loop, cell, vdd, steps=STEPS, method=METHODS[0], windowed=True):
    """Power-up and both releases in one transient, then the DC path at VDD and at the retention limit."""
    a, b = loop.nodes
    plans = (WINDOWED, COARSE_ONLY) if windowed else (UNIFORM, UNIFORM)
    path = dc_path(loop, [(vdd, plans[0]), (RETENTION_VDD, plans[1])])
    lines = [f"* {cell} storage sample", f".include {header_path}"]
    lines += path_lines(probe, ports, loop, cell, path, vdd)
    lines += release_lines(loop, vdd)
    lines += [ITERATIONS.format(method=method[0]), ".control", "set wr_singlescale",
              f"tran 1n {CHECKS['high'] + AVERAGE:g} 0 {method[1]:g}"]
    for name, at in CHECKS.items():
        lines += [f"meas tran {name}_a find v({a}) at={at:g}",
                  f"meas tran {name}_b find v({b}) at={at:g}",
                  f"meas tran {name}_q find v(out) at={at:g}",
                  f"meas tran average_{name} avg i(vidd) from={at - AVERAGE:g} to={at:g}",
                  f"let {name}_idd = average_{name}", f"print {name}_idd"]
    lines += path_commands(loop, path, steps)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), path


def retention_deck(header_path, probe, ports, loop, cell, vdd, steps=STEPS, method=METHODS[0]):
    path = dc_path(loop, [(vdd, UNIFORM)])
    lines = [f"* {cell} butterfly at {vdd:g} V", f".include {header_path}"]
    lines += path_lines(probe, ports, loop, cell, path)
    lines += [ITERATIONS.format(method=method[0]), ".control", "set wr_singlescale", *path_commands(loop, path, steps),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), path


# judging

def settled(a, b, q, idd, vdd):
    """Whether the nodes are complementary, Q follows A and IDD is at leakage level."""
    a_high = a > HIGH * vdd and b < LOW * vdd
    a_low = a < LOW * vdd and b > HIGH * vdd
    q_right = q > HIGH * vdd if a_high else q < LOW * vdd
    return (a_high or a_low) and q_right and abs(idd) < LEAKAGE_LIMIT


def holds(lobes, vdd):
    return butterfly.smallest(lobes) >= HOLD_LOBE * vdd


def check_window(s, forced, read, windows, steps, where):
    """Refuse a curve whose read node moves faster than its forced node, which marks
    the jump and the knees around it, outside the full-step windows."""
    middle = (s[1:] + s[:-1]) / 2
    steep = numpy.abs(numpy.diff(read)) > numpy.abs(numpy.diff(forced))
    inside = numpy.zeros(middle.shape, dtype=bool)
    for begin, end in windows:
        inside |= (middle >= begin - 0.5 / steps) & (middle <= end + 0.5 / steps)
    outside = numpy.flatnonzero(steep & ~inside)
    if outside.size:
        raise Steep(f"{where}: the read node steepens at a forced {forced[outside[0] + 1]:.4g} V, "
                    "outside the full-step window")


def path_lobes(folder, path, level, steps=STEPS):
    """Both lobes at one supply of the DC path, from the columns s, A and B."""
    data = butterfly.read_table(pathlib.Path(folder) / "path.txt", 5)
    s, a, b = data[:, 0], data[:, 2], data[:, 3]
    if s[-1] < path.s - 0.5 / steps:
        raise butterfly.CurveError(f"{folder}: the path ends at s = {s[-1]:g}, not {path.s:g}")
    prefix = f"{level * 1e3:.1f}mV_"
    curves = {}
    for name, _ in butterfly.CURVES:
        start, end = path.curves[prefix + name]
        inside = (s >= start - 0.1 / steps) & (s <= end + 0.1 / steps)
        forced, read = (a, b) if name.endswith("fa") else (b, a)
        if prefix + name in path.windows:
            check_window(s[inside], forced[inside], read[inside], path.windows[prefix + name], steps,
                         f"{folder} {prefix}{name}")
        curves[name] = (forced[inside], read[inside])
    return butterfly.lobes_of(curves, level, f"{folder} at {level:g} V")


def sample_figures(log, folder, path, vdd, steps=STEPS):
    names = [f"{check}_{part}" for check in CHECKS for part in ("a", "b", "q", "idd")]
    values = ngspice.printed(log, names, folder)
    powered = {check: settled(*(values[f"{check}_{part}"] for part in ("a", "b", "q", "idd")), vdd)
               for check in CHECKS}
    nominal = path_lobes(folder, path, vdd, steps)
    limit = path_lobes(folder, path, RETENTION_VDD, steps)
    figures = {
        "snm_min_vdd": butterfly.smallest(nominal) / vdd,
        "snm_a_high_vdd": nominal[0],
        "snm_a_low_vdd": nominal[1],
        "power_up_ok": int(all(powered.values())),
        "power_up_ramp_ok": int(powered["up"]),
        "release_low_ok": int(powered["low"]),
        "release_high_ok": int(powered["high"]),
        "idd_settled_na": max(abs(values[f"{check}_idd"]) for check in CHECKS) * 1e9,
        "retains_0v20": int(holds(limit, RETENTION_VDD)),
        "snm_0v20_mv": butterfly.smallest(limit) * 1e3,
    }

    # a lobe whose curves were refused beside a lobe of 0 is left out
    for name in ("snm_a_high_vdd", "snm_a_low_vdd"):
        if figures[name] is None:
            print(f"note: {name} is left out, because its curves were refused and the other lobe is 0", flush=True)
            del figures[name]
        else:
            figures[name] /= vdd
    return figures


def retention_supply(run_at, low=RETENTION_RANGE[0], high=RETENTION_RANGE[1], top=None):
    """Lowest VDD at which both states hold, by bisection to RETENTION_STEP. run_at(vdd)
    gives both lobes. The bracket is widened upward to top when high does not hold."""
    while not holds(run_at(high), high):
        if top is None or high >= top:
            raise BenchError(f"no state holds up to {high:g} V")
        low, high = high, min(2 * high, top)
    while high - low > RETENTION_STEP:
        middle = 0.5 * (low + high)
        if middle > 0 and holds(run_at(middle), middle):
            high = middle
        else:
            low = middle
    return high


# command bench

def storage_sample(cell, header, netlist, folder, vdd, seed, cache=CACHE):
    loop = cells.LOOPS[cell]
    text = netlist.read_text()
    probe, ports = probe_netlist(text, cell, loop)
    cards_path, _, _ = sampled_cards(header, text, cell, folder, seed, cache)
    return simulate(lambda steps, method, windowed: sample_deck(cards_path.resolve(), probe, ports, loop, cell, vdd,
                                                                steps, method, windowed),
                    lambda log, where, path, steps: sample_figures(log, where, path, vdd, steps), folder / "sample",
                    windowed=True)


def retention_run(cell, header, netlist, folder, vdd):
    loop = cells.LOOPS[cell]
    text = netlist.read_text()
    probe, ports = probe_netlist(text, cell, loop)
    cards_path, _, _ = cards(header, text, cell, folder)

    def run_at(level):
        where = folder / f"vdd_{level * 1e3:.1f}mV"
        try:
            lobes = simulate(lambda steps, method, windowed: retention_deck(cards_path.resolve(), probe, ports, loop,
                                                                            cell, level, steps, method),
                             lambda log, folder, path, steps: path_lobes(folder, path, level, steps), where,
                             again=False)
        except butterfly.CurveError as error:
            print(f"note: {error}; counted as not holding", flush=True)
            return 0.0, 0.0
        shown = " and ".join("refused" if value is None else f"{value * 1e3:.2f}" for value in lobes)
        print(f"VDD {level:.4f} V: lobes {shown} mV", flush=True)
        return lobes

    return retention_supply(run_at, top=vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Storage bench of one bit, run by signoff as a command bench.")
    parser.add_argument("cell", choices=sorted(cells.LOOPS))
    parser.add_argument("--retention", action="store_true", help="lowest VDD at which both states hold")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder, vdd, seed = context()
        if options.retention:
            print(f"vdd_min = {retention_run(options.cell, header, netlist, folder, vdd):.4f}")
            return 0
        figures = storage_sample(options.cell, header, netlist, folder, vdd, seed)
    except (BenchError, mismatch.CardError, butterfly.CurveError, Steep, ngspice.SpiceError, OSError) as error:
        print(f"storage bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
