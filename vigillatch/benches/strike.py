# Strike bench of the bits

import argparse
import dataclasses
import math
import pathlib
import re
import sys

from vigillatch import cells, ngspice
from vigillatch.benches import bench, mismatch

RISE, FALL = 10e-12, 200e-12    # s, time constants of the injected current
START = 0.1e-9                  # s, from the start of the transient to the strike
# The pulse counts as ended five fall time constants after its start, when 99.3% of
# its charge is in, and every upset condition is judged 10 ns after that.
PULSE = 5 * FALL
SETTLE = 10e-9
CHECK = START + PULSE + SETTLE
STEP = 1e-12                    # s
# At a largest step of 50 ps trap put the least charge of vl_welatch_1 at ss and of
# sg13g2_dlhq_1 at tt within 1% of runs at 5 and 2 ps, where gear read 1.5% and 4.6%
# high. A strike near the top of the bracket can stall the transient at the strike's
# edge, so a stalled round is run again with a shorter largest step, and then with
# gear. Each attempt is (method, largest step in s).
ATTEMPTS = (("trap", 50e-12), ("trap", 10e-12), ("gear", 10e-12))
TAIL = 0.1e-9                   # s, run past the check, where a measure at the last point can fail
LEAST, MOST = 1.0, 2000.0       # fC, the bracket of every search
RESOLUTION = 0.01               # of the charge
LEVEL = 0.1                     # of VDD, the band around a node's level before the strike
CURRENT_RATIO = 10              # IDD of the state at the check over the leakage of the held state
# The junction model of the kit's cards stops clamping above its imax of 2 mA, so a
# large strike can drive a net with one drain type several volts past a rail. A
# result reached with the struck net further than this outside them is reported apart.
OUTSIDE = 0.8                   # V
FORCED, FREE = 1.0, 1e18        # ohm, from a and b to their levels while the held state is found, and after

# echo prints six digits, so a charge read back matches its search to this share
CHARGE_DIGITS = 1e-5
CONDITIONS = ("output", "level", "same", "current")


class StrikeError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Strike:
    """One struck net from one stored state. state is the stored value, that of node a
    and Q, and direction is 'down' for a strike on an NMOS drain and 'up' for one on a
    PMOS drain."""

    net: str
    state: int
    direction: str

    def name(self):
        return f"{self.net} {self.direction}, stored {self.state}"


# struck nets

def diffusions(body):
    """Drain and source types of each net of a subcircuit body: {net: {'n', 'p'}}."""
    found = {}
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        if len(words) < 6:
            raise StrikeError(f"unreadable device line '{line.strip()[:60]}'")
        model = words[5].lower()
        kinds = [kind for kind in ("nmos", "pmos") if kind in model]
        if len(kinds) != 1:
            raise StrikeError(f"device {words[0]} has model {words[5]}, which is no MOS")
        for net in (words[1], words[3]):
            found.setdefault(net.lower(), set()).add(kinds[0][0])
    if not found:
        raise StrikeError("the subcircuit has no MOS device")
    return found


def struck_nets(body, ports, labels=None):
    """Internal nets that touch a diffusion, in the order of labels when the cell has
    them. Every such net must carry a label, and every label must name one."""
    outside = {port.lower() for port in ports}
    touched = {net: kinds for net, kinds in diffusions(body).items() if net not in outside}
    if labels is None:
        return {net: touched[net] for net in sorted(touched)}
    named = []
    for label in labels:
        net = label.lower()
        if net in outside or net in named:
            continue
        if net not in touched:
            raise StrikeError(f"label {label} names no internal net that touches a diffusion")
        named.append(net)
    unlabelled = sorted(set(touched) - set(named))
    if unlabelled:
        raise StrikeError(f"nets {', '.join(unlabelled)} touch a diffusion and carry no label")
    return {net: touched[net] for net in named}


def strikes(nets, states=(1, 0)):
    """Every struck net from both stored states, in each direction that its drains pull it."""
    found = []
    for net, kinds in nets.items():
        for state in states:
            for kind, direction in (("n", "down"), ("p", "up")):
                if kind in kinds:
                    found.append(Strike(net, state, direction))
    return found


def layout_labels(cell, gds):
    """Metal1 labels of the top cell of one of the library's bits, or None for a cell
    that is not ours, whose struck nets come from its netlist alone."""
    from vigillatch import guard

    if cell not in cells.BITS:
        return None
    try:
        layout = guard.read_layout(gds, cell)
    except guard.GuardError as error:
        raise StrikeError(str(error)) from None
    return [text for text, _ in guard.top_labels(layout, layout.cell(cell))]


# deck

def pin_levels(bit, state, vdd):
    """Level of every held pin while node a stores state, the data opposing it."""
    levels = {"0": 0.0, "vdd": vdd, "a": state * vdd, "b": (1 - state) * vdd}
    return {pin: levels[level] for pin, level in bit.hold.items()}


def peak(charge):
    """Peak parameter in A of the double exponential that carries charge in fC."""
    return charge * 1e-15 / (FALL - RISE)


@dataclasses.dataclass(frozen=True)
class Target:
    """Nets and pins of the struck cell. nodes are a and b, storage every net whose
    level the upset test holds, and hold the level of each pin as the cell's Loop states it."""

    nodes: tuple
    storage: tuple
    hold: dict
    output: str


def target(cell):
    """The storage nodes of one of the library's bits are its guard labels, and those
    of any other cell are its two loop nets."""
    loop = cells.LOOPS.get(cell)
    if loop is None:
        raise StrikeError(f"{cell}: no storage loop is known")
    if cell in cells.BITS:
        nets = tuple(label.lower() for half in cells.BITS[cell][1] for label in half)
    else:
        nets = tuple(loop.nodes)
    return Target(tuple(loop.nodes), nets, dict(loop.hold), loop.output)


def strike_param(strike):
    return f"peak_{strike.net}_{strike.direction}"


def bit_lines(ports, nets, bit, cell, vdd):
    """One copy of the bit with a supply meter, a parameter for each held pin and for
    the starting guess of each struck net, and a strike source on every struck net
    in each direction."""
    wires, params, sources = [], [f"guess_{net}=0" for net in nets], []
    for port in ports:
        name = port.upper()
        if name == "VDD":
            wires.append("vdd_bit")
        elif name == "VSS":
            wires.append("vss")
        elif port == bit.output:
            wires.append("out")
        elif port in bit.hold:
            pin = port.lower()
            wires.append(f"pin_{pin}")
            params.append(f"level_{pin}=0")
            sources.append(f"vpin_{pin} pin_{pin} 0 {{level_{pin}}}")
        else:
            raise StrikeError(f"{cell}: pin {port} has no held level")
    wires += [f"n_{net}" for net in nets]
    a, b = bit.nodes
    lines = [".param " + " ".join(params), f".param force_r={FREE:g}", "vvss vss 0 0", f"vvdd vdd 0 {vdd:g}",
             "vmeter vdd vdd_bit 0", *sources, f"xbit {' '.join(wires)} {cell}_strike",
             ".nodeset " + " ".join(f"v(n_{net})={{guess_{net}}}" for net in nets)]

    # a and b can be forced to their guesses, to find the held state
    for node in (a, b):
        lines += [f"vforce_{node} force_{node} 0 {{guess_{node}}}", f"rforce_{node} n_{node} force_{node} {{force_r}}"]

    for strike in strikes(nets, states=(1,)):
        lines += [f".param {strike_param(strike)}=0", source_line(strike, f"n_{strike.net}", "vss")]
    return lines


def source_line(strike, node, ground):
    """The double exponential of a strike, whose size is its peak parameter. A strike
    on an NMOS drain pulls its net toward VSS, one on a PMOS drain toward VDD."""
    ends = (node, ground) if strike.direction == "down" else (ground, node)
    return (f"istrike_{strike.net}_{strike.direction} {ends[0]} {ends[1]} "
            f"exp(0 {{{strike_param(strike)}}} {START:g} {RISE:g} {START:g} {FALL:g})")


def rounds():
    """Rounds of a search: the top and the bottom of the bracket, then halves of its
    logarithm until it spans RESOLUTION."""
    return 2 + math.ceil(math.log2(math.log(MOST / LEAST) / math.log(1 + RESOLUTION)))


def held_keys(nets):
    return [*nets, "q", "leakage"]


def round_keys(nets):
    return [*nets, "q", "idd", "state_idd", "extreme"]


def expression(strike, bit, vdd):
    """The nutmeg expression of the upset test, as upset() judges it."""
    a, b = bit.nodes
    band = LEVEL * vdd
    terms = [f"abs(after_q - {strike.state * vdd:g}) gt {band:g}",
             *(f"abs(after_{net} - held_{net}) gt {band:g}" for net in bit.storage),
             f"(after_{a} gt {vdd / 2:g}) eq (after_{b} gt {vdd / 2:g})",
             f"after_state_idd gt {CURRENT_RATIO:g} * held_leakage"]
    return " or ".join(f"({term})" for term in terms)


def guesses(nets, source):
    return [f"alterparam guess_{net} = $&{source}_{net}" for net in nets]


def round_lines(number, strike, nets, bit, vdd):
    """One strike at the charge already chosen, judged 10 ns after the pulse, with
    each attempt of ATTEMPTS while the transient stalls. reset puts back the
    netlist's options, so each attempt sets its method after it. The current condition
    takes the supply current of the operating point reached from every net's level
    at the check, because the transient's own current there still holds the
    displacement current of inner nodes that relax in subthreshold over
    microseconds."""
    lines = [f"let peak_value = charge * {peak(1):.12g}", f"alterparam {strike_param(strike)} = $&peak_value"]
    for attempt, (method, largest) in enumerate(ATTEMPTS):
        run = ["reset", f"option method={method}", f"tran {STEP:g} {CHECK + TAIL:g} 0 {largest:g}",
               "let ended = time[length(time) - 1]"]
        lines += run if attempt == 0 else [f"if ended lt {CHECK:g}", *run, "end"]
    lines += [f"meas tran after_{net} find v(n_{net}) at={CHECK:g}" for net in nets]
    lines += [f"meas tran after_q find v(out) at={CHECK:g}", f"meas tran after_idd find i(vmeter) at={CHECK:g}",
              f"meas tran after_extreme {'min' if strike.direction == 'down' else 'max'} v(n_{strike.net}) "
              f"from={START:g} to={CHECK:g}"]

    # find the operating point of the state at the check, with the strike off
    lines += [f"alterparam {strike_param(strike)} = 0", *guesses(nets, "after"), "reset", "op",
              "let after_state_idd = abs(i(vmeter))", *guesses(nets, "held"),
              f"let upset = {expression(strike, bit, vdd)}",
              f"echo search {number} round $&round charge $&charge upset $&upset ended $&ended "
              + " ".join(f"$&after_{key}" for key in round_keys(nets)),
              "destroy all"]
    return lines


def state_lines(state, nets, bit, vdd):
    """Set the held pins of one stored value and find its held state: a and b forced to
    their levels, then let go. Its levels and leakage go into vectors named heldSTATE_."""
    lines = [f"alterparam level_{pin.lower()} = {level:g}" for pin, level in pin_levels(bit, state, vdd).items()]

    # start from a and b at their levels and every other net at half the supply
    a, b = bit.nodes
    start = {net: vdd / 2 for net in nets}
    start.update({a: state * vdd, b: (1 - state) * vdd})
    lines += [f"alterparam guess_{net} = {level:g}" for net, level in start.items()]
    lines += [f"alterparam force_r = {FORCED:g}", "reset", "op", *(f"let held_{net} = v(n_{net})" for net in nets),
              *guesses(nets, "held"), "destroy all", f"alterparam force_r = {FREE:g}", "reset", "op"]
    lines += [f"let held{state}_{net} = v(n_{net})" for net in nets]
    return lines + [f"let held{state}_q = v(out)", f"let held{state}_leakage = abs(i(vmeter))", "destroy all"]


def search_lines(number, strike, nets, bit, vdd):
    """Control lines of the search of one strike, from the held state of its stored
    value. It stops after its first round when the top of the bracket does not
    upset, and after its second when the bottom does."""
    state = [f"alterparam level_{pin.lower()} = {level:g}" for pin, level in pin_levels(bit, strike.state, vdd).items()]
    held = [f"let held_{key} = held{strike.state}_{key}" for key in held_keys(nets)]
    return [f"* strike {number}: {strike.name()}", *state, *held, *guesses(nets, "held"),
            f"echo held {number} " + " ".join(f"$&held_{key}" for key in held_keys(nets)),
            f"let low = {LEAST:g}", f"let high = {MOST:g}", "let done = 0", "let round = 0",
            f"repeat {rounds()}", "if done eq 0",
            "let charge = sqrt(low * high)", "if round eq 0", "let charge = high", "end",
            "if round eq 1", "let charge = low", "end",
            *round_lines(number, strike, nets, bit, vdd),
            "if upset", "let high = charge", "else", "let low = charge", "end",
            "if (round eq 0) and (upset eq 0)", "let done = 1", "end",
            "if (round eq 1) and (upset eq 1)", "let done = 1", "end",
            "let round = round + 1", "end", "end"]


def deck(cards_path, probe, ports, nets, bit, cell, vdd, chosen):
    """The held state of each stored value, then the search of every strike, one
    after the other in one ngspice run."""
    lines = [f"* {cell} strike bench", f".include {cards_path}", probe,
             *bit_lines(ports, nets, bit, cell, vdd), ".control"]

    # make every vector of the searches before the first analysis, so that each stays in the constant plot
    states = sorted({strike.state for strike in chosen}, reverse=True)
    names = ["low", "high", "done", "round", "charge", "peak_value", "upset", "ended",
             *(f"held{prefix}_{key}" for prefix in ["", *map(str, states)] for key in held_keys(nets)),
             *(f"after_{key}" for key in round_keys(nets))]
    lines += [f"let {name} = 0" for name in names]
    for state in states:
        lines += state_lines(state, nets, bit, vdd)
    for number, strike in enumerate(chosen):
        lines += search_lines(number, strike, nets, bit, vdd)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def probe_netlist(text, cell, nets, bit):
    """A copy of the cell with its struck nets as ports."""
    ports, body = bench.subcircuit(text, cell)
    missing = [net for net in bit.storage if net.lower() not in nets]
    if missing:
        raise StrikeError(f"{cell}: storage nets {', '.join(missing)} are not struck")
    return f".subckt {cell}_strike {' '.join([*ports, *nets])}\n{body}.ends {cell}_strike\n", ports


# judging

def upset(held, after, strike, bit, vdd):
    """Conditions of the upset met 10 ns after the pulse. held holds every net, q and
    the leakage of the held state, and after every net, q and the supply current of
    the state at the check."""
    a, b = bit.nodes
    band = LEVEL * vdd
    met = set()
    if abs(after["q"] - strike.state * vdd) > band:
        met.add("output")
    if any(abs(after[net] - held[net]) > band for net in bit.storage):
        met.add("level")
    if (after[a] > vdd / 2) == (after[b] > vdd / 2):
        met.add("same")
    if abs(after["state_idd"]) > CURRENT_RATIO * abs(held["leakage"]):
        met.add("current")
    return met


HELD = re.compile(r"^held (\d+) (.*)$")
ROUND = re.compile(r"^search (\d+) round (\S+) charge (\S+) upset (\S+) ended (\S+) (.*)$")


def numbers(words, count, text, where):
    try:
        values = [float(word) for word in words.split()]
    except ValueError:
        raise StrikeError(f"{where}: unreadable line '{text[:80]}'") from None
    if len(values) != count or not all(map(math.isfinite, values)):
        raise StrikeError(f"{where}: line '{text[:80]}' holds {len(values)} values, not {count} finite ones")
    return values


def read_log(log, count, nets, where):
    """The held levels and the rounds of every strike, in order:
    {strike: (held, [(charge, upset, ended, after)])}."""
    found = {}
    for line in log.splitlines():
        text = line.strip()
        if text.startswith("held "):
            match = HELD.match(text)
            if not match or int(match.group(1)) in found or int(match.group(1)) >= count:
                raise StrikeError(f"{where}: unexpected line '{text[:80]}'")
            keys = held_keys(nets)
            found[int(match.group(1))] = (dict(zip(keys, numbers(match.group(2), len(keys), text, where))), [])
        elif text.startswith("search "):
            match = ROUND.match(text)
            if not match:
                raise StrikeError(f"{where}: unreadable round line '{text[:80]}'")
            number = int(match.group(1))
            if number not in found:
                raise StrikeError(f"{where}: round line before its held levels '{text[:80]}'")
            first = numbers(" ".join(match.group(k) for k in (2, 3, 4, 5)), 4, text, where)
            if first[0] != len(found[number][1]) or first[2] not in (0, 1):
                raise StrikeError(f"{where}: round line out of order or garbled '{text[:80]}'")
            keys = round_keys(nets)
            after = dict(zip(keys, numbers(match.group(6), len(keys), text, where)))
            found[number][1].append((first[1], bool(first[2]), first[3], after))
    missing = [number for number in range(count) if number not in found]
    if missing:
        raise StrikeError(f"{where}: no held levels of strike {missing[0]} ({len(missing)} missing)")
    return found


@dataclasses.dataclass
class Result:
    strike: Strike
    charge: float = None        # fC, least charge that upset, None when none did up to MOST
    conditions: tuple = ()
    extreme: float = None       # V, the struck net's extreme at that charge, or at MOST

    def outside(self, vdd):
        return self.charge is not None and (self.extreme < -OUTSIDE or self.extreme > vdd + OUTSIDE)


def follow(held, rounds_run, strike, bit, vdd, where):
    """The search of one strike, followed through its rounds and each round judged
    again, with the deck's verdict checked against the bench's."""
    for node, level in zip(bit.nodes, (strike.state, 1 - strike.state)):
        if abs(held[node] - level * vdd) > LEVEL * vdd:
            raise StrikeError(f"{where}: {strike.name()}: {node} is held at {held[node]:.4g} V")
    low, high = LEAST, MOST
    best = None
    for number, (charge, said, ended, after) in enumerate(rounds_run):
        name = f"{strike.name()} round {number}"
        expected = high if number == 0 else low if number == 1 else math.sqrt(low * high)
        if not math.isclose(charge, expected, rel_tol=CHARGE_DIGITS):
            raise StrikeError(f"{where}: {name} struck {charge:g} fC, not {expected:g}")
        if ended < CHECK:
            raise StrikeError(f"{where}: {name}: the transient stalled at {ended:.4g} s in all {len(ATTEMPTS)} attempts")
        met = upset(held, after, strike, bit, vdd)
        if bool(met) != said:
            raise StrikeError(f"{where}: {name}: the deck judged {'an' if said else 'no'} upset, "
                              f"the bench found {sorted(met) or 'no condition'}")
        if met:
            high, best = charge, Result(strike, charge, tuple(sorted(met)), after["extreme"])
        else:
            low = charge
        if number == 0 and not met:
            best = Result(strike, extreme=after["extreme"])
        if number == 1 and met:
            raise StrikeError(f"{where}: {strike.name()} upsets at the least charge searched, {LEAST:g} fC")
        last = number == rounds() - 1 or best.charge is None
        if last and number != len(rounds_run) - 1:
            raise StrikeError(f"{where}: {strike.name()} has rounds after its end")
        if last:
            break
    else:
        raise StrikeError(f"{where}: {strike.name()} ran {len(rounds_run)} of its {rounds()} rounds")
    if best.charge is not None and high / low > (1 + RESOLUTION) * (1 + 2 * CHARGE_DIGITS):
        raise StrikeError(f"{where}: {strike.name()} is bracketed to {high / low - 1:.2%} only")
    return best


def least(results, vdd):
    """The plain result of least charge, and the least one reached outside the rails."""
    upsets = [result for result in results if result.charge is not None]
    groups = ([result for result in upsets if not result.outside(vdd)],
              [result for result in upsets if result.outside(vdd)])
    return tuple(min(group, key=lambda result: result.charge) if group else None for group in groups)


# command bench

def strike_run(cell, header, netlist, folder, vdd, gds_dir=pathlib.Path("build") / "gds", only=None):
    """Every strike of the bit, or those of only, searched in one ngspice run: [Result]."""
    bit = target(cell)
    text = netlist.read_text()
    ports, body = bench.subcircuit(text, cell)
    labels = layout_labels(cell, pathlib.Path(gds_dir) / f"{cell}.gds")
    nets = struck_nets(body, ports, labels)
    print(f"{cell}: struck nets {', '.join(nets)}, from its "
          f"{'layout labels' if labels is not None else 'extracted netlist'}", flush=True)
    probe, _ = probe_netlist(text, cell, nets, bit)
    cards_path, _, _ = bench.cards(header, text, cell, folder)
    chosen = strikes(nets)
    if only is not None:
        unknown = sorted(strike.name() for strike in set(only) - set(chosen))
        if unknown:
            raise StrikeError(f"{cell}: no strike {', '.join(unknown)}")
        chosen = [strike for strike in chosen if strike in only]
    where = pathlib.Path(folder) / "strike"
    log = ngspice.run(deck(cards_path.resolve(), probe, ports, nets, bit, cell, vdd, chosen), where, stalls=True)
    found = read_log(log, len(chosen), list(nets), where)
    return [follow(*found[number], strike, bit, vdd, where) for number, strike in enumerate(chosen)]


def report(results, vdd):
    """Lines that the bench prints: each strike's result, then the figures."""
    lines = []
    for result in results:
        if result.charge is None:
            lines.append(f"{result.strike.name()}: none up to {MOST:g} fC, extreme {result.extreme:.3f} V")
            continue
        mark = ", outside the rails" if result.outside(vdd) else ""
        lines.append(f"{result.strike.name()}: {result.charge:.4g} fC ({', '.join(result.conditions)}), "
                     f"extreme {result.extreme:.3f} V{mark}")
    plain, outside = least(results, vdd)
    if plain is None:
        lines += [f"note: no strike upsets the bit inside the rails up to {MOST:g} fC, so qcrit_fc is a lower bound",
                  f"qcrit_fc = {MOST:g}"]
    else:
        lines += [f"qcrit_fc = {plain.charge:.6g}",
                  f"qcrit set by {plain.strike.name()} ({', '.join(plain.conditions)})"]
    if outside is not None:
        lines += [f"qcrit_outside_fc = {outside.charge:.6g}",
                  f"qcrit_outside set by {outside.strike.name()}, which reached {outside.extreme:.3f} V, more than "
                  f"{OUTSIDE:g} V outside the rails, so it is no plain critical charge"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strike bench of one bit, run by signoff as a command bench.")
    parser.add_argument("cell", choices=sorted(cells.LOOPS))
    options = parser.parse_args(argv)
    try:
        header, netlist, folder, vdd, _ = bench.context()
        lines = report(strike_run(options.cell, header, netlist, folder, vdd), vdd)
    except (StrikeError, bench.BenchError, mismatch.CardError, ngspice.SpiceError, OSError, ValueError) as error:
        print(f"strike bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
