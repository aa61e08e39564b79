# Characterisation runs

import argparse
import concurrent.futures
import os
import pathlib
import sys
import time
from dataclasses import dataclass, field

from vigillatch import cells, row
from vigillatch.characterise import corners, liberty, ngspice, tables, waveform

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIBRARY = "vigillatch"


@dataclass
class Result:
    leakage: dict = field(default_factory=dict)       # when to pW
    capacitance: dict = field(default_factory=dict)   # pin to (rise, fall) in pF
    tables: dict = field(default_factory=dict)        # arc number to {"rise": grid, "fall": grid, "vdd": V}


def netlist(build, name):
    path = pathlib.Path(build) / "extracted" / f"{name}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run signoff extract first")
    return path


def run_arc(build, name, corner, arc_number, input_rises):
    """Every point of one arc's table for one input edge; returns a 7x7 grid of Edge."""
    circuit, _ = cells.describe(name)
    logic = cells.logic(name)
    arc = logic.arcs[arc_number]
    edge = "rise" if input_rises else "fall"
    folder = pathlib.Path(build) / "characterise" / corner.name / name / f"{arc.related}_{arc.output}_{arc_number}_{edge}"
    points = [(i, j) for i in range(len(tables.SLEWS)) for j in range(len(tables.LOADS))]
    deck = tables.arc_deck(circuit, netlist(build, name), corner, arc, input_rises, logic.drive, points)
    ngspice.run(deck, folder)

    grid = [[None] * len(tables.LOADS) for _ in tables.SLEWS]
    for (i, j), edge in measure_points(folder, points, corner, arc, input_rises).items():
        grid[i][j] = edge
    return grid


def measure_points(folder, points, corner, arc, input_rises):
    """Edge of each table point whose waveforms a run wrote into folder."""
    edges = {}
    for i, j in points:
        path = pathlib.Path(folder) / tables.point_file(i, j)
        data = ngspice.waveform(path, 4)
        try:
            edges[(i, j)] = waveform.measure(data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4],
                                             corner.vdd, input_rises, arc.output_rises(input_rises))
        except waveform.EdgeError as error:
            raise waveform.EdgeError(f"{path}: {error}") from None
    return edges


def input_states(circuit):
    inputs = circuit.signal_inputs()
    states = []
    for code in range(2 ** len(inputs)):
        states.append({pin: (code >> k) & 1 for k, pin in enumerate(reversed(inputs))})
    return inputs, states


def run_leakage(build, name, corner):
    """Leakage power in pW for every input state, keyed by its Liberty condition."""
    circuit, _ = cells.describe(name)
    inputs, states = input_states(circuit)
    folder = pathlib.Path(build) / "characterise" / corner.name / name / "leakage"
    log = ngspice.run(tables.leakage_deck(circuit, netlist(build, name), corner, states), folder)
    values = ngspice.printed(log, [f"leak_{k}" for k in range(len(states))], folder)
    leakage = {}
    for k, state in enumerate(states):
        when = liberty.when_text(state)
        power = values[f"leak_{k}"] * 1e12
        if power <= 0:
            raise ngspice.SpiceError(f"{folder}: leakage of {when} is {power:.4g} pW, not positive")
        leakage[when] = power
    return leakage


def characterise(names, corner_list, build, jobs):
    """Run every job of every cell at every corner in one pool; returns {(cell, corner): Result}."""
    results = {(name, corner.name): Result() for name in names for corner in corner_list}
    futures = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        for corner in corner_list:
            for name in names:
                logic = cells.logic(name)
                if logic.physical:
                    continue
                futures[pool.submit(run_leakage, build, name, corner)] = (name, corner, None, None)
                for number in range(len(logic.arcs)):
                    for input_rises in (True, False):
                        job = pool.submit(run_arc, build, name, corner, number, input_rises)
                        futures[job] = (name, corner, number, input_rises)

        failed = []
        for job in concurrent.futures.as_completed(futures):
            name, corner, number, input_rises = futures[job]
            label = f"{name} at {corner.name}" + ("" if number is None else f", arc {number}, input {'rise' if input_rises else 'fall'}")
            try:
                outcome = job.result()
            except Exception as error:      # report every failed run, then stop
                print(f"FAILED {label}: {error}", flush=True)
                failed.append(label)
                continue
            print(f"done {label}", flush=True)
            result = results[(name, corner.name)]
            if number is None:
                result.leakage = outcome
                continue
            arc = cells.logic(name).arcs[number]
            entry = result.tables.setdefault(number, {"vdd": corner.vdd})
            entry["rise" if arc.output_rises(input_rises) else "fall"] = outcome
            i, j = tables.CAPACITANCE_POINT
            charge = outcome[i][j].input_charge
            rise, fall = result.capacitance.get(arc.related, (None, None))
            capacitance = abs(charge) / corner.vdd * 1e12
            result.capacitance[arc.related] = (capacitance, fall) if input_rises else (rise, capacitance)
    if failed:
        raise RuntimeError(f"{len(failed)} characterisation runs failed: {'; '.join(failed)}")
    return results


def cell_lines(name, corner, result):
    circuit, placement = cells.describe(name)
    logic = cells.logic(name)
    area = round(placement.width * row.HEIGHT, 4)
    if logic.physical:
        return liberty.physical_cell(name, area, logic.physical), None
    missing = [pin for pin in circuit.signal_inputs() if None in result.capacitance.get(pin, (None, None))]
    if missing:
        raise ValueError(f"{name}: no arc gives the capacitance of {', '.join(missing)}")
    return liberty.logic_cell(name, area, logic, circuit, result), logic.drive


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise vigillatch cells into build/lib")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    names = list(cells.CELLS)
    corner_list = corners.read()

    start = time.time()
    results = characterise(names, corner_list, build, args.jobs)
    (build / "lib").mkdir(parents=True, exist_ok=True)
    for corner in corner_list:
        library_name = f"{LIBRARY}_{corner.name}"
        entries = []
        for name in names:
            body, drive = cell_lines(name, corner, results[(name, corner.name)])
            entries.append((name, body, drive))
        path = build / "lib" / f"{library_name}.lib"
        path.write_text(liberty.library(library_name, corner, entries))
        print(f"wrote {path}")
    print(f"characterised {len(names)} cells at {len(corner_list)} corners in {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
