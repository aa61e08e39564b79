# Failing samples of the storage rows

import argparse
import pathlib
import re
import sys
import tomllib

CONFIGS = ("vigillatch", "vigillatch_skew")
VALUE = re.compile(r"^(\w+) = (\S+)$")
SEED = re.compile(r"(?m)^\.option seed=(\d+)")


class ReportError(RuntimeError):
    pass


def rows(config):
    """Rows with samples and a limit, from a configuration and the files it includes."""
    text = pathlib.Path(config).read_text()
    found = []
    for path in [config, *([tomllib.loads(text)["include"]] if "include" in tomllib.loads(text) else [])]:
        for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
            if row.get("samples") and not row.get("stretch") and ("min" in row or "max" in row):
                found.append(row)
    return found


def runs(folder, bench):
    """(point, seed, figures or None) of each sample run of one bench."""
    found = []
    for run in sorted(pathlib.Path(folder, "spec", bench).glob("*_sample_*")):
        header = run / "header.spice"
        log = run / "command.log"
        if not header.is_file():
            raise ReportError(f"{run}: no header.spice")
        seed = SEED.search(header.read_text())
        if not seed:
            raise ReportError(f"{header}: no seed")
        figures = None
        if log.is_file():
            figures = {}
            for line in log.read_text().splitlines():
                match = VALUE.match(line.strip())
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise ReportError(f"{log}: unreadable line '{line.strip()}'") from None
        found.append((run.name, int(seed.group(1)), figures))
    return found


def failing(row, samples):
    """Samples that miss the row's limit or print no value for it."""
    bench, quantity = row["figure"].split(".")
    # signoff samples a row that names no corner at the typical one
    corners = row.get("corners") or ["tt"]
    missed = []
    for point, seed, figures in samples:
        if point.split("_")[0] not in corners:
            continue
        value = None if figures is None else figures.get(quantity)
        if value is None:
            missed.append((point, seed, "no value"))
        elif "min" in row and value < row["min"] or "max" in row and value > row["max"]:
            missed.append((point, seed, f"{value:.6g}"))
    return missed


def report(root):
    lines = ["| Configuration | Row | Point | Seed | Figure | Limit |", "|---|---|---|---|---|---|"]
    checked = 0
    names = []
    for name in CONFIGS:
        folder = pathlib.Path(root, "build", "signoff", name)
        if not folder.is_dir():
            raise ReportError(f"{folder}: no signoff run to read")
        for row in rows(pathlib.Path(root, "signoff", f"{name}.toml")):
            bench = row["figure"].split(".")[0]
            samples = runs(folder, bench)
            if not samples:
                continue
            checked += len(samples)
            names.append(row["name"])
            limit = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
            for point, seed, figure in failing(row, samples):
                lines.append(f"| {name} | {row['name']} | {point} | {seed} | {figure} | {limit} |")
    if checked == 0:
        raise ReportError("no sample runs found under build/signoff")
    if len(lines) == 2:
        return f"No sample misses its row ({', '.join(names)}; {checked} row samples read).\n"
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="List every sample that misses a storage row, with its seed.")
    parser.add_argument("--root", default=".")
    parser.add_argument("--output", help="also write the list here")
    options = parser.parse_args(argv)
    try:
        text = report(options.root)
    except (ReportError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"failures: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if options.output:
        pathlib.Path(options.output).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
