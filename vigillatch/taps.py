# Tap spacing of a placed block

import argparse
import pathlib
import re
import sys

from vigillatch import row


class TapError(Exception):
    pass


def say(text, stream=None):
    print(text, file=stream or sys.stdout, flush=True)


def macro_width(lef_text, name):
    """Width in um of one macro of a LEF."""
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      lef_text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise TapError(f"the LEF has no macro {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE)
    if size is None:
        raise TapError(f"macro {name} has no SIZE")
    return float(size.group(1))


def statements(section):
    """Semicolon-ended statements of a DEF section, each as one line of words."""
    return [" ".join(part.split()) for part in section.split(";") if part.strip()]


def read_def(text, master):
    """Rows (name, left, bottom, right) and the lower-left corners of every instance of
    master, all in DEF units, and the DEF's units per um."""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    if units is None:
        raise TapError("the DEF has no UNITS DISTANCE MICRONS")

    # rows
    rows = []
    for line in re.findall(r"^\s*ROW\s[^;]*;", text, re.MULTILINE):
        match = re.fullmatch(r"\s*ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1"
                             r"\s+STEP\s+(\d+)\s+0\s*;", line)
        if match is None:
            raise TapError(f"unread row: {line.strip()}")
        name, x, y, count, step = match.groups()
        rows.append((name, int(x), int(y), int(x) + int(count) * int(step)))
    if not rows:
        raise TapError("the DEF has no rows")

    # instances of the tap
    section = re.search(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END\s+COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if section is None:
        raise TapError("the DEF has no COMPONENTS section")
    places = []
    for statement in statements(section.group(1)):
        words = statement.split()
        if len(words) < 3 or words[0] != "-":
            raise TapError(f"unread component: {statement}")
        if words[2] != master:
            continue
        match = re.search(r"\+\s*(?:FIXED|PLACED|COVER)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", statement)
        if match is None:
            raise TapError(f"tap {words[1]} is not placed")
        places.append((words[1], int(match.group(1)), int(match.group(2))))
    return int(units.group(1)), rows, places


def row_gaps(rows, places, tap_width):
    """Gaps between neighbouring taps of every row, in DEF units, and the problems found:
    a tap off every row, overlapping taps, or a row end with no tap on it."""
    problems = []
    spans = {name: [] for name, *_ in rows}
    for tap, x, y in places:
        homes = [name for name, left, bottom, right in rows if bottom == y and left <= x < right]
        if not homes:
            problems.append(f"tap {tap} at ({x}, {y}) stands on no row")
            continue
        spans[homes[0]].append((x, x + tap_width))
    gaps = {}
    for name, left, _, right in rows:
        taps = sorted(spans[name])
        if not taps:
            problems.append(f"row {name} has no tap")
            gaps[name] = []
            continue
        if taps[0][0] != left:
            problems.append(f"row {name} has no tap at its left end")
        if taps[-1][1] != right:
            problems.append(f"row {name} has no tap at its right end")
        gaps[name] = [following[0] - previous[1] for previous, following in zip(taps, taps[1:])]
        if any(gap < 0 for gap in gaps[name]):
            problems.append(f"row {name} has overlapping taps")
    return gaps, problems


def check(def_path, lef_path, limit=row.TAP_DISTANCE, master=row.TAP_CELL):
    """Widest tap gap of every row in um, and the problems, none when every row keeps to limit."""
    try:
        def_text = pathlib.Path(def_path).read_text()
        lef_text = pathlib.Path(lef_path).read_text()
    except OSError as error:
        raise TapError(str(error)) from error
    units, rows, places = read_def(def_text, master)
    tap_width = round(macro_width(lef_text, master) * units)
    gaps, problems = row_gaps(rows, places, tap_width)
    widest = {}
    for name, found in gaps.items():
        widest[name] = max(found, default=0) / units
        if widest[name] > limit + 1e-9:
            problems.append(f"row {name} has taps {widest[name]:.3f} um apart, more than {limit} um")
    return widest, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the space between taps in every row of a placed DEF")
    parser.add_argument("def_path", type=pathlib.Path)
    parser.add_argument("--lef", type=pathlib.Path, default=pathlib.Path("build/lef") / f"{row.TAP_CELL}.lef")
    parser.add_argument("--limit", type=float, default=row.TAP_DISTANCE)
    arguments = parser.parse_args(argv)
    try:
        widest, problems = check(arguments.def_path, arguments.lef, arguments.limit)
    except TapError as error:
        say(f"taps: FAIL: {error}", sys.stderr)
        return 1
    for name, gap in widest.items():
        say(f"taps: row {name} widest gap {gap:.3f} um")
    for problem in problems:
        say(f"taps: FAIL: {problem}", sys.stderr)
    if problems:
        return 1
    say(f"taps: pass, every row within {arguments.limit} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
