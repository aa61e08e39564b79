# Characterisation runs

import argparse
import concurrent.futures
import os
import pathlib
import resource
import sys
import time
from dataclasses import dataclass, field

from vigillatch import cells, ngspice, row
from vigillatch.characterise import corners, latch, liberty, tables, waveform

ROOT = pathlib.Path(__file__).resolve().parents[2]


@dataclass
class Result:
    leakage: dict = field(default_factory=dict)       # when to pW
    capacitance: dict = field(default_factory=dict)   # pin to (rise, fall) in pF
    tables: dict = field(default_factory=dict)        # arc number, or a latch's related pin, to
                                                      # {"rise": grid, "fall": grid, "vdd": V}
    constraints: dict = field(default_factory=dict)   # (kind, data edge) to a 3x3 grid in s
    pulse: list = field(default_factory=list)         # least enable pulse at each constraint slew in s
    charges: dict = field(default_factory=dict)       # (pin, input rises) to the charges measured in C

    def add_charge(self, pin, charge, rises):
        self.charges.setdefault((pin, rises), []).append(abs(charge))

    def settle_capacitance(self, vdd):
        """Each pin's rise and fall capacitance in pF, as the mean of its charges over the swing."""
        for (pin, rises), charges in sorted(self.charges.items()):
            capacitance = sum(sorted(charges)) / len(charges) / vdd * 1e12
            rise, fall = self.capacitance.get(pin, (None, None))
            self.capacitance[pin] = (capacitance, fall) if rises else (rise, capacitance)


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


def run_latch_transition(build, name, corner, related, output_rises):
    """A latch's enable or data table for one output edge, with the charges that prepare it."""
    circuit, _ = cells.describe(name)
    logic = cells.logic(name)
    storage = logic.latch
    edge = "rise" if output_rises else "fall"
    folder = pathlib.Path(build) / "characterise" / corner.name / name / f"{related}_{storage.output}_{edge}"
    points = [(i, j) for i in range(len(tables.SLEWS)) for j in range(len(tables.LOADS))]
    deck = latch.transition_deck(circuit, netlist(build, name), corner, storage, related, output_rises,
                                 logic.drive, points)
    ngspice.run(deck, folder)

    grid = [[None] * len(tables.LOADS) for _ in tables.SLEWS]
    edges = latch.measure_transition(folder, points, corner, storage, related, output_rises)
    for (i, j), edge in edges.items():
        grid[i][j] = edge
    charges = {}
    if related == storage.enable:
        charges = latch.preparing_charges(folder, tables.CAPACITANCE_POINT, storage, output_rises)
    return grid, charges


def run_latch_constraint(build, name, corner, kind, data_rises):
    circuit, _ = cells.describe(name)
    logic = cells.logic(name)
    folder = (pathlib.Path(build) / "characterise" / corner.name / name /
              f"{kind}_{logic.latch.data}_{'rise' if data_rises else 'fall'}")
    return latch.run_constraint(folder, corner, circuit, netlist(build, name), logic.latch, kind,
                                data_rises, logic.drive)


def run_latch_pulse(build, name, corner):
    circuit, _ = cells.describe(name)
    logic = cells.logic(name)
    folder = pathlib.Path(build) / "characterise" / corner.name / name / f"pulse_{logic.latch.enable}"
    return latch.run_pulse(folder, corner, circuit, netlist(build, name), logic.latch, logic.drive)


def run_latch_leakage(build, name, corner):
    """Leakage power in pW of every legal input state and stored value, keyed by its condition."""
    circuit, _ = cells.describe(name)
    storage = cells.logic(name).latch
    states = latch.leakage_states(storage)
    folder = pathlib.Path(build) / "characterise" / corner.name / name / "leakage"
    log = ngspice.run(latch.leakage_deck(circuit, netlist(build, name), corner, storage, states), folder)
    values = latch.leakage_values(log, states, storage, corner.vdd, folder)
    return {liberty.when_text(state): values[k] * 1e12 for k, state in enumerate(states)}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(function, *args):
    """A job's outcome with the CPU time of the ngspice runs that it waited for."""
    before = children_cpu()
    outcome = function(*args)
    return outcome, children_cpu() - before


def combinational_jobs(name, corner, logic):
    """Jobs of a combinational cell as (label, function, args, store), store taking result and outcome."""
    jobs = [(f"{name} at {corner.name}", run_leakage, (name, corner),
             lambda result, outcome: setattr(result, "leakage", outcome))]
    for number, arc in enumerate(logic.arcs):
        for input_rises in (True, False):
            def store(result, outcome, number=number, arc=arc, input_rises=input_rises):
                entry = result.tables.setdefault(number, {"vdd": corner.vdd})
                entry["rise" if arc.output_rises(input_rises) else "fall"] = outcome
                i, j = tables.CAPACITANCE_POINT
                result.add_charge(arc.related, outcome[i][j].input_charge, input_rises)
            label = f"{name} at {corner.name}, arc {number}, input {'rise' if input_rises else 'fall'}"
            jobs.append((label, run_arc, (name, corner, number, input_rises), store))
    return jobs


def latch_jobs(name, corner, logic):
    """Jobs of a latch: leakage, enable and data tables for both output edges, setup, hold and
    the enable's least pulse."""
    storage = logic.latch
    jobs = [(f"{name} at {corner.name}, leakage", run_latch_leakage, (name, corner),
             lambda result, outcome: setattr(result, "leakage", outcome))]
    for related in (storage.enable, storage.data):
        for output_rises in (True, False):
            def store(result, outcome, related=related, output_rises=output_rises):
                grid, charges = outcome
                entry = result.tables.setdefault(related, {"vdd": corner.vdd})
                entry["rise" if output_rises else "fall"] = grid
                if related == storage.enable:
                    i, j = tables.CAPACITANCE_POINT
                    result.add_charge(related, grid[i][j].input_charge, True)
                    for pin, (charge, rises) in charges.items():
                        result.add_charge(pin, charge, rises)
            label = (f"{name} at {corner.name}, {related} to {storage.output}, "
                     f"output {'rise' if output_rises else 'fall'}")
            jobs.append((label, run_latch_transition, (name, corner, related, output_rises), store))
    for kind in latch.KINDS:
        for data_rises in (True, False):
            def store(result, outcome, kind=kind, data_rises=data_rises):
                result.constraints[(kind, "rise" if data_rises else "fall")] = outcome
            label = f"{name} at {corner.name}, {kind} of {storage.data} {'rise' if data_rises else 'fall'}"
            jobs.append((label, run_latch_constraint, (name, corner, kind, data_rises), store))
    jobs.append((f"{name} at {corner.name}, {storage.enable} pulse width", run_latch_pulse, (name, corner),
                 lambda result, outcome: setattr(result, "pulse", outcome)))
    return jobs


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
                jobs_of = latch_jobs if logic.latch else combinational_jobs
                for label, function, args, store in jobs_of(name, corner, logic):
                    job = pool.submit(timed, function, build, *args)
                    futures[job] = (name, corner, label, store)

        failed = []
        cpu = {}
        for job in concurrent.futures.as_completed(futures):
            name, corner, label, store = futures[job]
            try:
                outcome, seconds = job.result()
            except Exception as error:      # report every failed run, then stop
                print(f"FAILED {label}: {error}", flush=True)
                failed.append(label)
                continue
            print(f"done {label} in {seconds:.1f} s CPU", flush=True)
            cpu[(name, corner.name)] = cpu.get((name, corner.name), 0.0) + seconds
            store(results[(name, corner.name)], outcome)
    if failed:
        raise RuntimeError(f"{len(failed)} characterisation runs failed: {'; '.join(failed)}")
    for corner in corner_list:
        for name in names:
            results[(name, corner.name)].settle_capacitance(corner.vdd)
    for (name, corner_name), seconds in sorted(cpu.items()):
        print(f"{name} at {corner_name}: {seconds:.1f} s of ngspice CPU time")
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
    if logic.latch:
        return liberty.latch_cell(name, area, logic, circuit, result), logic.drive
    return liberty.logic_cell(name, area, logic, circuit, result), logic.drive


def netlist_stamps(build, names):
    """Contents of the netlists that the cells are characterised from, to see whether one changes."""
    stamps = {}
    for name in names:
        if not cells.logic(name).physical:
            stamps[name] = netlist(build, name).read_bytes()
    return stamps


def remove_stale(folder, corner_list):
    """Delete the Liberty files in folder that no corner names, such as those of an earlier naming,
    so that make views copies only the current ones."""
    current = {f"{corners.liberty_name(corner)}.lib" for corner in corner_list}
    for path in sorted(pathlib.Path(folder).glob("*.lib")):
        if path.name not in current:
            path.unlink()
            print(f"removed {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise vigillatch cells into build/lib")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--cells", nargs="+", help="characterise only these cells")
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    names = args.cells or list(cells.CELLS)
    unknown = [name for name in names if name not in cells.CELLS]
    if unknown:
        parser.error(f"no cell {', '.join(unknown)} in vigillatch")
    corner_list = corners.read()
    latches = any(cells.logic(name).latch for name in names)

    start = time.time()
    stamps = netlist_stamps(build, names)
    results = characterise(names, corner_list, build, args.jobs)
    changed = [name for name, text in netlist_stamps(build, names).items() if text != stamps[name]]
    if changed:
        raise RuntimeError(f"the netlists of {', '.join(changed)} changed while they were characterised")
    (build / "lib").mkdir(parents=True, exist_ok=True)
    remove_stale(build / "lib", corner_list)
    for corner in corner_list:
        library_name = corners.liberty_name(corner)
        entries = []
        for name in names:
            body, drive = cell_lines(name, corner, results[(name, corner.name)])
            entries.append((name, body, drive))
        path = build / "lib" / f"{library_name}.lib"
        path.write_text(liberty.library(library_name, corner, entries, constraints=latches))
        print(f"wrote {path}")
    print(f"characterised {len(names)} cells at {len(corner_list)} corners in {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
