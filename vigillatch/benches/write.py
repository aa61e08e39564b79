# Write bench of the bits

import argparse
import math
import pathlib
import sys

from vigillatch import cells, ngspice
from vigillatch.benches import bench, mismatch

EDGE = 10e-12           # s, 0 to 100% of every enable and data edge
START = 0.1e-9          # s, from the start of each write to its enable edge
PULSE = 5e-9            # s, enable high, from 50% to 50%
HOLD = 10e-9            # s, from the end of a pulse to its check
TURN = 1e-9             # s, from the end of a pulse to the data turning against the stored value
HIGH, LOW = 0.9, 0.1    # of VDD, settled levels
STEP = 1e-12            # s, transient step
MAX_STEP = 1e-9         # s, longest transient step
# The default trtol of 7 put the write of 0 of vl_stbit_1 2 ps late at ss. At 1 every
# write time at ss, ff and sf lies within 1% of a run with steps of at most 2 ps.
TRUNCATION = 1

# writes in the order run: the value written and the value held before it
WRITES = ((1, 0), (0, 1))


class WriteError(RuntimeError):
    pass


# deck

def schedule(writes=WRITES, pulse=PULSE):
    """Enable edge, end of pulse and check time of each write, one after the other."""
    times = []
    begin = 0.0
    for _ in writes:
        edge = begin + START
        end = edge + pulse
        check = end + EDGE + HOLD
        times.append({"edge": edge, "end": end, "check": check})
        begin = check
    return times


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def enable_points(times, vdd):
    points = [(0.0, 0.0)]
    for write in times:
        points += [(write["edge"], 0.0), (write["edge"] + EDGE, vdd),
                   (write["end"], vdd), (write["end"] + EDGE, 0.0)]
    return points


def data_points(level, times, writes, vdd):
    """A data pin at each written value, turned to the next one TURN after each pulse,
    so that it opposes the stored value until the next write."""
    points = []
    for k, (value, _) in enumerate(writes):
        target = (level if value else 1 - level) * vdd
        if k == 0:
            points.append((0.0, target))
        else:
            turn = times[k - 1]["end"] + EDGE + TURN
            points += [(turn, points[-1][1]), (turn + EDGE, target)]
    return points


def deck(cards_path, netlist_path, ports, cell, bit, vdd, writes=WRITES, pulse=PULSE):
    times = schedule(writes, pulse)
    levels = {pin.upper(): level for pin, level in bit.data.items()}
    nets, sources = [], [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for port in ports:
        name = port.upper()
        if name in bench.SUPPLIES:
            nets.append(name.lower())
        elif name == bit.output.upper():
            nets.append("out")
        elif name == bit.enable.upper():
            nets.append("enable")
            sources.append(f"venable enable 0 {pwl(enable_points(times, vdd))}")
        elif name in levels:
            nets.append(f"data_{name.lower()}")
            sources.append(f"vdata_{name.lower()} data_{name.lower()} 0 "
                           f"{pwl(data_points(levels[name], times, writes, vdd))}")
        else:
            raise WriteError(f"{cell}: pin {port} has no source in the write bench")

    a, b = bit.nodes
    held = writes[0][1]
    lines = [f"* {cell} write bench", f".include {cards_path}", f".include {netlist_path}", *sources,
             f"xbit {' '.join(nets)} {cell}",
             # start from the value that the first write replaces
             f".ic v(xbit.{a})={held * vdd:g} v(xbit.{b})={(1 - held) * vdd:g}",
             f".option trtol={TRUNCATION:g}", ".control", "set wr_singlescale",
             f"tran {STEP:g} {times[-1]['check'] + EDGE:.6g} 0 {MAX_STEP:g}",
             f"wrdata write.txt v(enable) v(xbit.{a}) v(xbit.{b}) v(out)",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# reading

def read_table(path):
    """Rows of time, enable, a, b and Q written by wrdata."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WriteError(f"{path}: ngspice wrote no data")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise WriteError(f"{path}:{number}: unreadable line '{line.strip()[:60]}'") from None
        if len(row) != 5 or not all(map(math.isfinite, row)):
            raise WriteError(f"{path}:{number}: expected five finite columns")
        if rows and row[0] <= rows[-1][0]:
            raise WriteError(f"{path}:{number}: time does not increase")
        rows.append(row)
    if len(rows) < 3:
        raise WriteError(f"{path}: {len(rows)} rows of data")
    return rows


def at(rows, time):
    """Every column at one time, by linear interpolation."""
    if not rows[0][0] <= time <= rows[-1][0]:
        raise WriteError(f"the data run from {rows[0][0]:.4g} to {rows[-1][0]:.4g} s, not to {time:.4g} s")
    for earlier, later in zip(rows, rows[1:]):
        if later[0] >= time:
            share = (time - earlier[0]) / (later[0] - earlier[0])
            return [x + share * (y - x) for x, y in zip(earlier, later)]


def holds(row, value, vdd):
    """Whether A, B and Q of a row hold value at their rails."""
    _, _, a, b, q = row
    if value:
        return a > HIGH * vdd and b < LOW * vdd and q > HIGH * vdd
    return a < LOW * vdd and b > HIGH * vdd and q < LOW * vdd


def past(row, bit, value, vdd):
    """How far the bit is past the point at which it holds the new value itself, in V."""
    _, _, a, b, _ = row
    sign = 1 if value else -1
    if bit.share is None:
        return sign * (a - b)
    return sign * (a - (1 - value) * vdd) - bit.share * vdd


def written(rows, bit, value, start, end, vdd):
    """Time from start until the bit holds the new value itself, or None when that is
    not reached by end."""
    previous = (start, past(at(rows, start), bit, value, vdd))
    if previous[1] >= 0:
        raise WriteError(f"the bit is past its new value already at {start:.4g} s")
    for row in rows:
        if row[0] <= start:
            continue
        if row[0] > end:
            return None
        distance = past(row, bit, value, vdd)
        if distance >= 0:
            share = previous[1] / (previous[1] - distance)
            return previous[0] + share * (row[0] - previous[0]) - start
        previous = (row[0], distance)
    return None


def write_times(rows, bit, vdd, writes=WRITES, pulse=PULSE):
    """Write time in s of each written value, from the 50% point of its enable edge.
    Each write must start from the held value and leave the new one held at its check."""
    times = {}
    for (value, held), write in zip(writes, schedule(writes, pulse)):
        name = f"write of {value} over {held}"
        if not holds(at(rows, write["edge"]), held, vdd):
            raise WriteError(f"{name}: the bit does not hold {held} when the pulse begins")
        time = written(rows, bit, value, write["edge"] + EDGE / 2, write["end"] + EDGE / 2, vdd)
        if time is None:
            raise WriteError(f"{name}: the new value does not hold itself inside the {pulse * 1e9:g} ns pulse")
        if not holds(at(rows, write["check"]), value, vdd):
            raise WriteError(f"{name}: the bit does not hold {value} {HOLD * 1e9:g} ns after the pulse")
        times[value] = time
    return times


# runs

def prepare(cell, header, netlist, folder, seed, cache=bench.CACHE):
    """Ports and trimmed cards of a run, with the mismatch check of a sampled one."""
    text = netlist.read_text()
    ports, _ = bench.subcircuit(text, cell)
    cards_path, _, _ = bench.sampled_cards(header, text, cell, folder, seed, cache)
    return ports, cards_path.resolve()


def write_sample(cell, header, netlist, folder, vdd, seed, cache=bench.CACHE):
    """Both writes of one sample in one transient: {value written: time in s}."""
    bit = cells.WRITE_PORTS[cell]
    ports, cards_path = prepare(cell, header, netlist, folder, seed, cache)
    where = pathlib.Path(folder) / "write"
    ngspice.run(deck(cards_path, netlist.resolve(), ports, cell, bit, vdd), where)
    return write_times(read_table(where / "write.txt"), bit, vdd)


def pulse_writes(cell, cards_path, netlist, ports, folder, vdd, value, width):
    """Whether one enable pulse of width in s writes value over its opposite. A bit
    that holds neither value at the check fails."""
    bit = cells.WRITE_PORTS[cell]
    writes = ((value, 1 - value),)
    ngspice.run(deck(cards_path, pathlib.Path(netlist).resolve(), ports, cell, bit, vdd, writes, width), folder)
    rows = read_table(pathlib.Path(folder) / "write.txt")
    check = at(rows, schedule(writes, width)[0]["check"])
    for result in (True, False):
        if holds(check, value if result else 1 - value, vdd):
            return result
    raise WriteError(f"{folder}: a {width * 1e12:.1f} ps pulse leaves the bit at neither value")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write bench of one bit, run by signoff as a command bench.")
    parser.add_argument("cell", choices=sorted(cells.WRITE_PORTS))
    options = parser.parse_args(argv)
    try:
        header, netlist, folder, vdd, seed = bench.context()
        times = write_sample(options.cell, header, netlist, folder, vdd, seed)
    except (WriteError, bench.BenchError, mismatch.CardError, ngspice.SpiceError, OSError, ValueError) as error:
        print(f"write bench: {error}", file=sys.stderr)
        return 1
    print(f"time_ns = {max(times.values()) * 1e9:.6g}")
    for value, time in times.items():
        print(f"write{value}_ns = {time * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
