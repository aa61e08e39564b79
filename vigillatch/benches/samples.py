# Storage figures of two signoff runs

import argparse
import math
import pathlib
import sys

from vigillatch.benches import failures

BENCHES = {"vigillatch": ("stbit_storage", "dlhq_storage"), "vigillatch_skew": ("stbit_storage",)}


def collect(root):
    """{(bench, point): figures} of every sample run of the storage benches in a project's signoff runs."""
    found = {}
    for config, benches in BENCHES.items():
        folder = pathlib.Path(root, "build", "signoff", config)
        for bench in benches:
            for point, _, figures in failures.runs(folder, bench):
                if figures is None:
                    raise failures.ReportError(f"{folder}: {bench} {point} printed nothing")
                found[(bench, point)] = figures
    if not found:
        raise failures.ReportError(f"{root}: no sample runs of {', '.join(sorted(set(sum(BENCHES.values(), ()))))}")
    return found


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))
    return min(values), mean, sigma, max(values)


def compare(before, after):
    """Rows (bench, corner, figure, count, before statistics, after statistics, largest
    difference of one sample) over the samples that both runs hold."""
    if set(before) != set(after):
        missing = sorted(set(before) ^ set(after))
        raise failures.ReportError(f"the runs hold different samples, first {missing[0]}")
    groups = {}
    for (bench, point), figures in before.items():
        corner = point.split("_sample_")[0]
        other = after[(bench, point)]
        if set(figures) != set(other):
            raise failures.ReportError(f"{bench} {point}: the runs print different figures")
        for name, value in figures.items():
            groups.setdefault((bench, corner, name), []).append((value, other[name]))
    rows = []
    for (bench, corner, name), pairs in sorted(groups.items()):
        old = [value for value, _ in pairs]
        new = [value for _, value in pairs]
        largest = max(abs(second - first) for first, second in pairs)
        rows.append((bench, corner, name, len(pairs), statistics(old), statistics(new), largest))
    return rows


def table(rows, before="before", after="after"):
    lines = [f"Written by `python -m vigillatch.benches.samples`: the storage figures of {before} (before) against {after} (after).",
             "",
             "| Bench | Corner | Figure | Samples | Before: least, mean, sigma, largest | "
             "After: least, mean, sigma, largest | Largest change of a sample |",
             "|---|---|---|---|---|---|---|"]
    for bench, corner, name, count, old, new, largest in rows:
        shown = [", ".join(f"{value:.4g}" for value in group) for group in (old, new)]
        lines.append(f"| {bench} | {corner} | {name} | {count} | {shown[0]} | {shown[1]} | {largest:.3g} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the storage figures of two projects' signoff runs, "
                                                 "sample by sample.")
    parser.add_argument("before", help="root of the project whose build/signoff holds the first run")
    parser.add_argument("after", help="root of the project whose build/signoff holds the second run")
    parser.add_argument("--output", help="also write the table here")
    parser.add_argument("--names", nargs=2, metavar=("BEFORE", "AFTER"), help="the runs' names in the table's first line")
    options = parser.parse_args(argv)
    try:
        print("reading both runs", flush=True)
        names = options.names or (options.before, options.after)
        text = table(compare(collect(options.before), collect(options.after)), *names)
    except (failures.ReportError, OSError) as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if options.output:
        pathlib.Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
