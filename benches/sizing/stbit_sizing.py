# Schmitt-trigger bit sizing

import argparse
import concurrent.futures
import datetime
import math
import pathlib
import sys
import time

import numpy

from vigillatch import ngspice, row
from vigillatch.benches import butterfly
from vigillatch.cells import stbit_1
from vigillatch.characterise import corners

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "sizing"
WORKERS = 4
SWEEP_STEP = 0.002          # V
WL_EDGE = 0.05              # ns, 0 to 100%
WL_START = 0.2              # ns
SETTLE = 3.0                # ns after the WL pulse or the strike
WIDEST = 5.0                # ns, longest WL pulse tried
STRIKE_RISE = 10e-12
STRIKE_FALL = 200e-12
MOST_CHARGE = 1000.0        # fC
STEPS = 11                  # bisection steps
MIN_WIDTH = 0.3
NMOS = ("n0", "n1", "n2", "access")
PMOS = ("p0", "p1", "p2")


def tied(nmos, pmos, n2, p2):
    """Widths as the drawn bit needs them: one NMOS and one PMOS strip width for the
    series devices, access and output inverter, and free feedback widths."""
    return {"n0": nmos, "n1": nmos, "access": nmos, "out_n": nmos,
            "p0": pmos, "p1": pmos, "out_p": pmos, "n2": n2, "p2": p2}


# candidate widths in um
CANDIDATES = {
    "minimum": tied(0.3, 0.3, 0.3, 0.3),
    "narrow": tied(0.5, 1.0, 0.5, 0.5),
    "start": tied(0.99, 1.99, 0.5, 1.0),
    "feedback_n": tied(0.99, 1.99, 0.99, 1.0),
    "feedback_both": tied(0.99, 1.99, 0.99, 1.99),
    "p1_fingers": {**tied(0.99, 1.99, 0.99, 1.99), "p1": 3.98},
}
CHOSEN = "feedback_both"


def row_limit(key):
    return row.STORE_WP_MAX if key in PMOS or key == "out_p" else row.STORE_WN_MAX


def check_widths(name, sizes):
    for key in NMOS + PMOS:
        if sizes[key] < MIN_WIDTH:
            raise ValueError(f"{name}: {key} = {sizes[key]} um is below {MIN_WIDTH} um")


def fingers(sizes):
    """Devices that need more than one finger to fit the row, as 'key x count'."""
    extra = [f"{key} x{math.ceil(sizes[key] / row_limit(key) - 1e-9)}"
             for key in NMOS + PMOS if sizes[key] > row_limit(key) + 1e-9]
    return ", ".join(extra) or "none"


def sites(sizes):
    """Width in sites of the drawn bit, or None when the layout cannot take the sizes."""
    try:
        return stbit_1.describe({**stbit_1.SIZES, **sizes})[1].sites
    except ValueError:
        return None


def summed_width(sizes):
    """Summed width of the storage and access devices of both halves."""
    return 2 * sum(sizes[key] for key in NMOS + PMOS)


def subcircuit(name, sizes):
    """The bit with A and B brought out as pins and the devices called as kit subcircuits.
    A storage device wider than its row limit is drawn in as many fingers as the limit needs."""
    text = stbit_1.circuit({**stbit_1.SIZES, **sizes}).cdl()

    # rename the cell, add the pins, call the kit subcircuits
    lines = []
    for line in text.splitlines():
        if line.startswith(".SUBCKT"):
            line = line.replace("vl_stbit_1", name) + " A B"
        elif line.startswith("M"):
            fields = line.split()
            width = float(fields[6][2:-1])
            limit = row.STORE_WP_MAX if fields[5] == "sg13_hv_pmos" else row.STORE_WN_MAX
            if not fields[0].startswith("MNQ") and not fields[0].startswith("MPQ") and width > limit:
                fields[8] = f"ng={math.ceil(width / limit - 1e-9)}"
            line = "X" + " ".join(fields)
        lines.append(line)
    return "\n".join(lines)


def header(title, corner, cells, seed=None):
    section = f"mos_{corner.process}" + ("_mismatch" if seed is not None else "")
    lines = [f"* {title}", f".lib cornerMOShv.lib {section}", f".temp {corner.temp:g}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [subcircuit(name, sizes) for name, sizes in cells.items()]
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    return lines


def run(deck, folder):
    return ngspice.run(deck, folder, stepping=True)


def run_all(jobs):
    """Run (deck, folder) pairs, at most WORKERS at a time; logs in job order."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def read_table(path):
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or not numpy.all(numpy.isfinite(data)):
        raise ngspice.SpiceError(f"{path}: unreadable data")
    return data


# hold SNM

def snm_deck(corner, sizes, seed=None):
    """Four DC sweeps, forcing A and reading B, then forcing B and reading A, for each held state."""
    vdd = corner.vdd
    lines = header("vl_stbit_1 hold butterfly", corner, {"cell": sizes}, seed)
    lines += ["vforcea fa 0 0", "vforceb fb 0 0", "vwl wl 0 0", "vbl bl 0 0", f"vbln bln 0 {vdd:g}",
              "xfa wl bl bln qa vdd vss fa rb cell",
              "xfb wl bl bln qb vdd vss ra fb cell"]
    step = SWEEP_STEP
    lines += [".control", "set wr_singlescale",
              "* sweep from A high with BL opposing",
              f"dc vforcea {vdd:g} 0 {-step:g}", "wrdata high_fa.txt v(rb)",
              f"dc vforceb 0 {vdd:g} {step:g}", "wrdata high_fb.txt v(ra)",
              "* sweep from A low",
              f"alter vbl dc={vdd:g}", "alter vbln dc=0",
              f"dc vforcea 0 {vdd:g} {step:g}", "wrdata low_fa.txt v(rb)",
              f"dc vforceb {vdd:g} 0 {-step:g}", "wrdata low_fb.txt v(ra)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def snm_result(folder, vdd):
    """Hold SNM of one run: (lobe with A high, lobe with A low) in V."""
    return butterfly.lobes(folder, vdd)


# bisection on one value per copy

def bisect(make_jobs, read_passes, shape, low, high, label):
    """Least value of each copy that passes, by bisection; inf where high fails.
    make_jobs(values) gives the jobs for an array of that shape, and
    read_passes() reads back a pass array of the same shape."""
    low = numpy.full(shape, float(low))
    high = numpy.full(shape, float(high))
    started = time.time()

    # check the upper bound
    run_all(make_jobs(high))
    top = read_passes()
    print(f"  {label}: {top.sum()} of {top.size} pass at the upper bound ({time.time() - started:.0f} s)",
          flush=True)

    # halve each bracket
    for step in range(STEPS):
        middle = 0.5 * (low + high)
        run_all(make_jobs(middle))
        passes = read_passes()
        high = numpy.where(passes, middle, high)
        low = numpy.where(passes, low, middle)
    print(f"  {label}: {STEPS} steps, bracket {numpy.max(high - low):.3g} ({time.time() - started:.0f} s)",
          flush=True)
    return numpy.where(top, high, numpy.inf)


# write

def write_deck(corner, cells, copies, widths, seed=None):
    """Each copy twice, holding A low and written to 1, then holding A high and written to 0,
    each with its own WL pulse of widths[copy, case]."""
    vdd = corner.vdd
    lines = header("vl_stbit_1 write", corner, cells, seed)
    lines += [f"vhigh bhigh 0 {vdd:g}", "vlow blow 0 0"]

    # place each case with its own WL
    nodes = []
    for k, cell in enumerate(copies):
        for data, (bl, bl_n, a, b) in ((1, ("bhigh", "blow", 0, vdd)), (0, ("blow", "bhigh", vdd, 0))):
            tag = f"{k}d{data}"
            flat = max(widths[k, 1 - data] - WL_EDGE, 0.0)
            lines.append(f"x{tag} wl{tag} {bl} {bl_n} q{tag} vdd vss a{tag} b{tag} {cell}")
            lines.append(f"vwl{tag} wl{tag} 0 pulse(0 {vdd:g} {WL_START:g}n {WL_EDGE:g}n {WL_EDGE:g}n "
                         f"{flat:.5f}n 100n)")
            lines.append(f".ic v(a{tag})={a:g} v(b{tag})={b:g}")
            nodes += [f"v(a{tag})", f"v(b{tag})"]

    # run past the widest pulse
    stop = WL_START + WL_EDGE + float(widths.max()) + SETTLE
    lines += [".option klu", ".control", "set wr_singlescale",
              f"tran 2p {stop:.4f}n 0 10p", f"wrdata result.txt {' '.join(nodes)}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def final_a_high(folder, count, vdd):
    """Per copy and case: 1 when A ends high and B low, 0 when the reverse, -1 when unsettled."""
    last = read_table(pathlib.Path(folder) / "result.txt")[-1, 1:].reshape(count, 2, 2)
    a, b = last[..., 0], last[..., 1]
    state = numpy.full((count, 2), -1)
    state[(a > 0.9 * vdd) & (b < 0.1 * vdd)] = 1
    state[(a < 0.1 * vdd) & (b > 0.9 * vdd)] = 0
    return state


def write_times(runs, label):
    """Write time in ns of every copy of each run: {run: array (copies, data)}.
    runs maps a folder name to (corner, cells, copies, seed)."""
    names = list(runs)
    count = len(runs[names[0]][2])

    def make_jobs(values):
        return [(write_deck(*runs[name][:3], values[i], runs[name][3]), BUILD / label / name)
                for i, name in enumerate(names)]

    def read_passes():
        written = numpy.array([[1, 0]])
        return numpy.array([final_a_high(BUILD / label / name, count, runs[name][0].vdd) == written
                            for name in names])

    times = bisect(make_jobs, read_passes, (len(names), count, 2), WL_EDGE, WIDEST, label)
    return dict(zip(names, times))


# critical charge

STRIKES = (("A", 1), ("A", 0), ("B", 0), ("B", 1))      # struck node, level of A


def strike_deck(corner, cells, cell, charges):
    """One copy for each struck node and held state, BL opposing the held value."""
    vdd = corner.vdd
    lines = header("vl_stbit_1 strike", corner, cells)
    lines += [f"vhigh bhigh 0 {vdd:g}", "vlow blow 0 0", "vwl wl 0 0"]

    # strike each copy, charge leaving a high node and entering a low one
    nodes = []
    start = WL_START * 1e-9
    for k, (node, a_level) in enumerate(STRIKES):
        bl, bl_n = ("blow", "bhigh") if a_level else ("bhigh", "blow")
        lines.append(f"xs{k} wl {bl} {bl_n} qs{k} vdd vss as{k} bs{k} {cell}")
        lines.append(f".ic v(as{k})={a_level * vdd:g} v(bs{k})={(1 - a_level) * vdd:g}")
        struck = f"{node.lower()}s{k}"
        node_high = (a_level == 1) == (node == "A")
        peak = charges[k] * 1e-15 / (STRIKE_FALL - STRIKE_RISE)
        ends = (struck, "0") if node_high else ("0", struck)
        lines.append(f"is{k} {ends[0]} {ends[1]} exp(0 {peak:.6g} {start:g} {STRIKE_RISE:g} "
                     f"{start:g} {STRIKE_FALL:g})")
        nodes += [f"v(as{k})", f"v(bs{k})"]
    stop = WL_START + SETTLE
    lines += [".option klu", ".control", "set wr_singlescale",
              f"tran 1p {stop:.4f}n 0 5p", f"wrdata result.txt {' '.join(nodes)}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def critical_charges(runs, label):
    """Least charge in fC that flips the bit, for each entry of STRIKES: {run: array}.
    runs maps a folder name to (corner, sizes)."""
    names = list(runs)
    folders = [BUILD / label / name for name in names]

    def make_jobs(values):
        return [(strike_deck(runs[name][0], {"cell": runs[name][1]}, "cell", values[i]), folders[i])
                for i, name in enumerate(names)]

    def read_passes():
        held = numpy.array([a_level for _, a_level in STRIKES])
        flipped = []
        for name, folder in zip(names, folders):
            half = 0.5 * runs[name][0].vdd
            a_end = read_table(folder / "result.txt")[-1, 1::2]
            flipped.append(numpy.where(held == 1, a_end < half, a_end > half))
        return numpy.array(flipped)

    charges = bisect(make_jobs, read_passes, (len(names), len(STRIKES)), 0.0, MOST_CHARGE, label)
    return dict(zip(names, charges))


# candidate tables

def nominal_snm(corner_list, candidates):
    """Hold SNM over VDD, {(candidate, corner): smaller lobe}."""
    keys = [(name, corner) for name in candidates for corner in corner_list]
    started = time.time()
    run_all([(snm_deck(corner, candidates[name]), BUILD / "snm" / f"{name}_{corner.name}")
             for name, corner in keys])
    print(f"  hold SNM, {len(candidates)} candidates at {len(corner_list)} corners ({time.time() - started:.0f} s)",
          flush=True)
    return {(name, corner.name): min(snm_result(BUILD / "snm" / f"{name}_{corner.name}", corner.vdd)) / corner.vdd
            for name, corner in keys}


def nominal_write(corner_list, candidates):
    """Write time in ns, {(candidate, corner): slower of the two data values}."""
    cells = {f"cand{i}": sizes for i, sizes in enumerate(candidates.values())}
    runs = {corner.name: (corner, cells, list(cells), None) for corner in corner_list}
    times = write_times(runs, "write")
    return {(name, corner.name): times[corner.name][k].max()
            for k, name in enumerate(candidates) for corner in corner_list}


def nominal_strike(corner_list, candidates):
    """Critical charge in fC, {(candidate, corner): array over STRIKES}."""
    runs = {f"{name}_{corner.name}": (corner, sizes) for name, sizes in candidates.items() for corner in corner_list}
    charges = critical_charges(runs, "strike")
    return {(name, corner.name): charges[f"{name}_{corner.name}"] for name in candidates for corner in corner_list}


# mismatch

def mismatch_snm(corner, sizes, samples, seed):
    """Both lobes over VDD of each sample, one run and seed for each.
    A sample pairs gate B of xfa with gate A of xfb, because each curve depends only
    on the gate that drives the read node, and the two are independent draws."""
    folders = [BUILD / "mismatch_snm" / f"{corner.name}_{seed + k}" for k in range(samples)]
    started = time.time()
    run_all([(snm_deck(corner, sizes, seed + k), folder) for k, folder in enumerate(folders)])
    print(f"  hold SNM, {samples} samples at {corner.name} ({time.time() - started:.0f} s)", flush=True)
    return numpy.array([snm_result(folder, corner.vdd) for folder in folders]) / corner.vdd


def mismatch_write(corner_list, sizes, samples, seed):
    """Write time in ns of each sample, {corner: array (samples, data)}. Each corner is
    split over two runs with their own seeds so that four runs go at once."""
    cells = {"cell": sizes}
    counts = (samples - samples // 2, samples // 2)
    runs = {f"{corner.name}_{seed + part}": (corner, cells, ["cell"] * counts[part], seed + part)
            for corner in corner_list for part in range(2)}
    times = write_times(runs, "mismatch_write")
    return {corner.name: numpy.concatenate([times[f"{corner.name}_{seed + part}"] for part in range(2)])
            for corner in corner_list}


# report

def show(title, columns, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(columns, *rows)]
    print(f"\n{title}\n")
    print("| " + " | ".join(str(item).ljust(width) for item, width in zip(columns, widths)) + " |")
    print("|" + "|".join("-" * (width + 2) for width in widths) + "|")
    for entry in rows:
        print("| " + " | ".join(str(item).ljust(width) for item, width in zip(entry, widths)) + " |")


def nanoseconds(value):
    return "none" if math.isinf(value) else f"{value:.3f}"


def main():
    parser = argparse.ArgumentParser(description="Size vl_stbit_1 at the five corners.")
    parser.add_argument("--candidates", nargs="*", default=list(CANDIDATES), help="candidates to compare")
    parser.add_argument("--samples", type=int, default=50, help="mismatch samples of the write")
    parser.add_argument("--snm-samples", type=int, default=200, help="mismatch samples of the hold SNM")
    parser.add_argument("--seed", type=int, default=1, help="first mismatch seed")
    parser.add_argument("--no-mismatch", action="store_true", help="skip the mismatch runs")
    options = parser.parse_args()

    # name the run
    started = time.time()
    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    print(f"stbit_sizing.py, run of {stamp}", flush=True)
    corner_list = corners.spec_corners()
    names = [corner.name for corner in corner_list]
    candidates = {name: CANDIDATES[name] for name in dict.fromkeys(options.candidates + [CHOSEN])}
    for name, sizes in candidates.items():
        check_widths(name, sizes)

    # compare candidates at each corner
    print("nominal corners", flush=True)
    snm = nominal_snm(corner_list, candidates)
    write = nominal_write(corner_list, candidates)
    charge = nominal_strike(corner_list, candidates)

    # print the candidate tables
    show("Candidates (widths in um)",
         ["candidate"] + list(NMOS + PMOS) + ["summed width", "extra fingers", "sites"],
         [[name] + [f"{sizes[key]:g}" for key in NMOS + PMOS]
          + [f"{summed_width(sizes):.1f}", fingers(sizes), sites(sizes) or "not drawn"]
          for name, sizes in candidates.items()])
    show("Hold SNM over VDD (smaller lobe)", ["candidate"] + names,
         [[name] + [f"{snm[name, corner]:.3f}" for corner in names] for name in candidates])
    show("Write time in ns (slower data value)", ["candidate"] + names,
         [[name] + [nanoseconds(write[name, corner]) for corner in names] for name in candidates])
    show("Critical charge in fC (weakest node and state)", ["candidate"] + names,
         [[name] + [f"{charge[name, corner].min():.0f}" for corner in names] for name in candidates])
    if CHOSEN in candidates:
        show(f"Critical charge of {CHOSEN} in fC, by struck node", ["struck node"] + names,
             [[f"{node} {'high' if (level == 1) == (node == 'A') else 'low'}"]
              + [f"{charge[CHOSEN, corner][k]:.0f}" for corner in names]
              for k, (node, level) in enumerate(STRIKES)])

    if not options.no_mismatch:
        chosen = CANDIDATES[CHOSEN]
        print(f"\nmismatch of {CHOSEN}, seeds from {options.seed}", flush=True)

        # sample the hold SNM at its worst corner
        worst = min(corner_list, key=lambda corner: snm[CHOSEN, corner.name])
        lobes = mismatch_snm(worst, chosen, options.snm_samples, options.seed)
        smallest = lobes.min(axis=1)

        # sample the write at ff and sf
        fast_n = [corner for corner in corner_list if corner.name in ("ff", "sf")]
        times = mismatch_write(fast_n, chosen, options.samples, options.seed)

        # print the mismatch table
        rows = [[f"hold SNM over VDD, {worst.name}", options.snm_samples,
                 f"{smallest.mean():.3f}", f"{smallest.std():.3f}", f"{smallest.min():.3f}"]]
        for corner in fast_n:
            slowest = times[corner.name].max(axis=1)
            rows.append([f"write time in ns, {corner.name}", options.samples, nanoseconds(slowest.mean()),
                         nanoseconds(slowest.std()), nanoseconds(slowest.max())])
        show(f"Mismatch of {CHOSEN}", ["figure", "samples", "mean", "sigma", "worst"], rows)

    print(f"\ndone in {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    sys.exit(main())
