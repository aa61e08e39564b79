# Write time against a pulse-width search

import argparse
import concurrent.futures
import datetime
import pathlib
import sys
import time

from vigillatch import cells
from vigillatch.benches import write
from vigillatch.cells import welatch_1
from vigillatch.characterise import corners

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "write_search"
WORKERS = 2
RESOLUTION = 0.5e-12        # s, bracket left by the search
BRACKET = (0.5, 2.0)        # times the bench's write time


def netlist(cell, folder):
    """The extracted netlist, or the schematic of a bit whose layout is not drawn yet."""
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if extracted.is_file():
        first = extracted.read_text().partition("\n")[0]
        return extracted, "extracted" if "extracted" in first else "schematic"
    if cell != "vl_welatch_1":
        raise FileNotFoundError(f"{extracted} is missing; run make first")
    path = folder / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(welatch_1.circuit().netlist())
    return path, "schematic"


def header(corner, folder, seed=None):
    """Model lines of a corner, with the mismatch section and a seed for a sample."""
    models, temperature = corner.header()
    lines = [f"* {corner.name} {'nominal' if seed is None else f'sample {seed}'}", models]
    if seed is not None:
        lines = [lines[0], models + "_mismatch", f".option seed={seed}"]
    path = folder / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([*lines, temperature]) + "\n")
    return path


def folder_of(cell, corner, seed):
    return BUILD / cell / (corner.name if seed is None else f"{corner.name}_sample_{seed}")


def shortest(cell, corner, seed, value, bench_time):
    """Least pulse width in s that writes value, by bisection from a bracket around the
    bench's time. A sample keeps its draw, because every deck holds the same devices in
    the same order under the same seed."""
    folder = folder_of(cell, corner, seed)
    path, _ = netlist(cell, BUILD)
    ports, cards = write.prepare(cell, header(corner, folder, seed), path, folder / "cards", "")
    low, high = (share * bench_time for share in BRACKET)

    def writes(width):
        return write.pulse_writes(cell, cards, path, ports, folder / f"pulse_{value}", corner.vdd, value, width)

    if writes(low) or not writes(high):
        raise RuntimeError(f"{cell} at {corner.name}: the bracket {low:.4g} to {high:.4g} s does not hold the edge")
    while high - low > RESOLUTION:
        middle = 0.5 * (low + high)
        if writes(middle):
            high = middle
        else:
            low = middle
    return high


def bench_times(cell, corner, seed):
    folder = folder_of(cell, corner, seed)
    path, kind = netlist(cell, BUILD)
    times = write.write_sample(cell, header(corner, folder, seed), path, folder / "bench", corner.vdd,
                               "" if seed is None else str(seed))
    rows = write.read_table(folder / "bench" / "write" / "write.txt")
    return times, rows, kind


def progress(rows, bit, value, vdd, when):
    """Where node a, or a against b, stands at a time, as a share of the supply."""
    _, _, a, b, _ = write.at(rows, when)
    if bit.share is None:
        return (a - b) / vdd if value else (b - a) / vdd
    return (a / vdd) if value else 1 - a / vdd


def main():
    parser = argparse.ArgumentParser(description="Compare the write bench with a pulse-width search.")
    parser.add_argument("--cells", nargs="*", default=sorted(cells.WRITE_PORTS))
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at ss, seeds from 1")
    options = parser.parse_args()
    started = time.time()
    print(f"pulse_search.py, run of {datetime.datetime.now().strftime('%Y-%m-%d %H:%M')}", flush=True)

    # bench times at every corner
    points = [(corner, None) for corner in corners.spec_corners()]
    slow = next(corner for corner, _ in points if corner.name == "ss")
    points += [(slow, seed) for seed in range(1, options.samples + 1)]
    jobs = [(cell, corner, seed) for cell in options.cells for corner, seed in points]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        benches = dict(zip(jobs, pool.map(lambda job: bench_times(*job), jobs)))
        searches = [(*job, value) for job in jobs for value in (1, 0)]
        found = dict(zip(searches, pool.map(lambda job: shortest(*job, benches[job[:3]][0][job[3]]), searches)))

    # print the table
    print("\n| Cell | Netlist | Corner | Sample | Write | Bench (ps) | Search (ps) | Bench / search "
          "| Node at the search's time |")
    print("|---|---|---|---|---|---|---|---|---|")
    for cell, corner, seed, value in searches:
        times, rows, kind = benches[cell, corner, seed]
        bit = cells.WRITE_PORTS[cell]
        shortest_pulse = found[cell, corner, seed, value]
        edge = write.schedule()[write.WRITES.index((value, 1 - value))]["edge"] + write.EDGE / 2
        stand = progress(rows, bit, value, corner.vdd, edge + shortest_pulse)
        node = "A - B" if bit.share is None else "A"
        print(f"| {cell} | {kind} | {corner.name} | {'nominal' if seed is None else seed} | {1 - value} to {value} "
              f"| {times[value] * 1e12:.1f} | {shortest_pulse * 1e12:.1f} | {times[value] / shortest_pulse:.3f} "
              f"| {node} {stand:.3f} VDD |", flush=True)
    print(f"\ndone in {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    sys.exit(main())
