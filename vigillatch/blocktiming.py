# rf4x4 timing report

import argparse
import dataclasses
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "blocks" / "rf4x4" / "sta.tcl"
OUTPUT = ROOT / "build" / "rf4x4" / "timing.md"
LOGS = ROOT / "build" / "rf4x4"
CORNERS = ("tt", "ss", "ff")
ENABLES = {"WE0": "WE[0]", "WE1": "WE[1]", "WL0": "WL[0]", "WL1": "WL[1]"}
DATA_PINS = ("D", "BL", "BL_N")
TIMEOUT = 600

NUMBER = r"-?\d+\.\d+"
SECTION = re.compile(r"^rf4x4 sta: section (.+)$", re.MULTILINE)


class TimingError(Exception):
    pass


@dataclasses.dataclass
class Path:
    check: str
    clock: str
    startpoint: str
    endpoint: str
    edge: str
    input_time: float
    slack: float


@dataclasses.dataclass
class Pulse:
    pin: str
    clock: str
    required: float
    actual: float
    slack: float


@dataclasses.dataclass
class Corner:
    name: str
    library: str
    clocks: dict
    paths: list
    pulses: list
    unconstrained: list
    warnings: list

    def worst(self, check, clock):
        return min((path for path in self.paths if path.check == check and path.clock == clock),
                   key=lambda path: path.slack)

    def worst_pulse(self, clock):
        return min((pulse for pulse in self.pulses if pulse.clock == clock),
                   key=lambda pulse: pulse.slack)


def say(text):
    print(f"blocktiming: {text}", flush=True)


def number(pattern, text, what):
    """The one number that pattern captures in text."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise TimingError(f"{what}: expected one match, found {len(found)}")
    return float(found[0])


def sections(text):
    """Report text split at the section lines of sta.tcl, as (title, body) pairs."""
    marks = list(SECTION.finditer(text))
    if not marks:
        raise TimingError("no sections in the report")
    return [(mark.group(1).strip(), text[mark.end():marks[index + 1].start()
                                          if index + 1 < len(marks) else len(text)])
            for index, mark in enumerate(marks)]


def parse_clocks(body):
    clocks = {}
    for name, period, rise, fall in re.findall(
            rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", body, re.MULTILINE):
        clocks[name] = (float(period), float(rise), float(fall))
    if set(clocks) != set(ENABLES):
        raise TimingError(f"clocks {sorted(clocks)} are not the enables {sorted(ENABLES)}")
    return clocks


def parse_path(block, check, clock):
    """One path of report_checks -format full_clock_expanded."""
    where = f"{check} {clock}"
    startpoint = re.search(r"^Startpoint: (\S+)", block, re.MULTILINE)
    group = re.search(r"^Path Group: (\S+)", block, re.MULTILINE)
    kind = re.search(r"^Path Type: (\S+)", block, re.MULTILINE)
    end = re.search(rf"([\^v]) (\S+/\S+) \(\S+\)\n\s*{NUMBER}\s+data arrival time", block)
    if not (startpoint and group and kind and end):
        raise TimingError(f"{where}: unparsed path")
    if group.group(1) != clock or kind.group(1) != {"setup": "max", "hold": "min"}[check]:
        raise TimingError(f"{where}: path of {group.group(1)} {kind.group(1)} in this section")
    endpoint = end.group(2)
    if endpoint.rsplit("/", 1)[1] not in DATA_PINS:
        raise TimingError(f"{where}: endpoint {endpoint} is no data pin")
    where = f"{where} {endpoint}"
    input_time = number(rf"^\s+{NUMBER}\s+({NUMBER}) [\^v] input external delay$", block,
                        f"{where} input delay")
    slack = number(rf"^\s+({NUMBER})\s+slack \((?:MET|VIOLATED)\)$", block, f"{where} slack")

    # OpenSTA gives a latch's slack to the opening edge and lets data borrow up to the
    # closing edge less setup, so the borrow that is left is added back
    if check == "setup" and "time borrowed from endpoint" in block:
        limit = number(rf"^max time borrow\s+({NUMBER})$", block, f"{where} max borrow")
        borrow = number(rf"^actual time borrow\s+({NUMBER})$", block, f"{where} actual borrow")
        slack += limit - borrow
    elif not re.search(rf"^\s+{NUMBER}\s+{NUMBER}\s+library {check} time$", block, re.MULTILINE):
        raise TimingError(f"{where}: no library {check} time")
    return Path(check, clock, startpoint.group(1), endpoint,
                "rise" if end.group(1) == "^" else "fall", input_time, round(slack, 6))


def parse_paths(body, check, clock, count):
    """Every path of one section, which must cover count pins, both edges in setup."""
    head, *blocks = re.split(r"^(?=Startpoint: )", body, flags=re.MULTILINE)
    if head.strip():
        raise TimingError(f"{check} {clock}: unparsed text before the first path")
    paths = [parse_path(block, check, clock) for block in blocks]
    ends = {(path.endpoint, path.edge if check == "setup" else "") for path in paths}
    expected = count * (2 if check == "setup" else 1)
    if len(paths) != expected or len(ends) != expected:
        raise TimingError(f"{check} {clock}: {len(paths)} paths to {len(ends)} ends, "
                          f"expected {expected}")
    return paths


def parse_pulses(body):
    head, *blocks = re.split(r"^(?=Pin: )", body, flags=re.MULTILINE)
    if head.strip() or not blocks:
        raise TimingError("pulse: no pulse-width checks")
    pulses = []
    for block in blocks:
        pin = re.match(r"Pin: (\S+)", block).group(1)
        clock = re.findall(r"clock (\S+) \(rise edge\)", block)
        if len(clock) != 1:
            raise TimingError(f"pulse {pin}: no opening edge")
        pulses.append(Pulse(
            pin, clock[0],
            number(rf"^\s+({NUMBER})\s+required pulse width \(high\)$", block, f"pulse {pin}"),
            number(rf"^\s+({NUMBER})\s+actual pulse width$", block, f"pulse {pin}"),
            number(rf"^\s+({NUMBER})\s+slack \((?:MET|VIOLATED)\)$", block, f"pulse {pin}")))
    missing = set(ENABLES) - {pulse.clock for pulse in pulses}
    if missing:
        raise TimingError(f"pulse: no check on {sorted(missing)}")
    return pulses


def parse_unconstrained(body):
    lines = [line for line in body.splitlines() if line.strip()]
    if not lines:
        return []
    count = re.fullmatch(r"Warning: There (?:are|is) (\d+) unconstrained endpoints?\.", lines[0])
    names = [line.strip() for line in lines[1:]]
    if count is None or int(count.group(1)) != len(names):
        raise TimingError("unconstrained: unparsed endpoint list")
    data = [name for name in names if name.rsplit("/", 1)[-1] in DATA_PINS
            or re.fullmatch(r"D\[\d+\]", name)]
    if data:
        raise TimingError(f"unconstrained data pins: {', '.join(data)}")
    return names


def parse(text):
    """Corner of one run of sta.tcl."""
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise TimingError("; ".join(errors))
    found = sections(text)
    titles = [title for title, _ in found]
    corner = re.fullmatch(r"corner (\S+) (\S+)", titles[0])
    if corner is None or titles[-1] != "end":
        raise TimingError(f"report runs from '{titles[0]}' to '{titles[-1]}', not corner to end")
    expected = {"clocks", "pulse", "unconstrained"} | {
        f"{check} {clock}" for check in ("setup", "hold") for clock in ENABLES}
    named = [re.sub(r" \d+$", "", title) for title in titles[1:-1]]
    if sorted(named) != sorted(expected):
        raise TimingError(f"sections {named} are not {sorted(expected)}")

    result = Corner(corner.group(1), corner.group(2), {}, [], [], [], [])
    for title, body in found[1:-1]:
        words = title.split()
        if words[0] == "clocks":
            result.clocks = parse_clocks(body)
        elif words[0] in ("setup", "hold"):
            if len(words) != 3 or not words[2].isdigit():
                raise TimingError(f"section '{title}' gives no pin count")
            result.paths += parse_paths(body, words[0], words[1], int(words[2]))
        elif words[0] == "pulse":
            result.pulses = parse_pulses(body)
        else:
            result.unconstrained = parse_unconstrained(body)
    result.warnings = [line.strip() for line in text.splitlines() if line.startswith("Warning")]
    return result


def run(corner):
    """Time one corner with OpenSTA."""
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], cwd=ROOT,
                              env=dict(os.environ, CORNER=corner), capture_output=True,
                              text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TimingError(f"{corner}: OpenSTA did not run: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    LOGS.mkdir(parents=True, exist_ok=True)
    log = LOGS / f"sta_{corner}.txt"
    log.write_text(text)
    if done.returncode != 0:
        raise TimingError(f"{corner}: OpenSTA exited with {done.returncode}, see {log}")
    result = parse(text)
    if result.name != corner:
        raise TimingError(f"{corner}: the report is of corner {result.name}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    for warning in result.warnings:
        say(f"{corner}: {warning}")
    say(f"{corner}: {time.monotonic() - start:.1f} s wall, {cpu:.1f} s CPU, "
        f"{len(result.paths)} paths, {len(result.pulses)} pulse checks, report {log}")
    return result


def write_timing(corners):
    """Failing paths and the report text of every corner, which must all be present."""
    missing = [name for name in CORNERS if name not in {corner.name for corner in corners}]
    if missing:
        raise TimingError(f"missing corners {missing}")
    first = corners[0]
    period, rise, fall = first.clocks["WE0"]
    setups = [path.input_time for path in first.paths if path.check == "setup"]
    holds = [path.input_time for path in first.paths if path.check == "hold"]
    lines = [
        "<!-- rf4x4_timing: written by vigillatch.blocktiming from OpenSTA runs of "
        "blocks/rf4x4/sta.tcl on the routed rf4x4 and its SPEF -->",
        "# rf4x4 write timing",
        "",
        "The routed rf4x4 block is timed with OpenSTA at tt, ss and ff. The netlist is the one that "
        "the flow writes after detailed routing, and its parasitics are extracted by OpenROAD with "
        "the OpenRCX rules of the ORFS IHP SG13G2 platform. Those rules hold one process corner, "
        "so the one SPEF serves all three corners.",
        "",
        "## Write timing",
        "",
        "`blocks/rf4x4/rf4x4.sdc` states the timing of a configuration write. Each enable (WE[0], "
        "WE[1], WL[0] and WL[1]) is a clock of its own, and a write asserts one of them. The "
        "latches close on the falling enable, so setup and hold are both checked there.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Enable period | {period:.1f} ns |",
        f"| Enable high | {fall - rise:.1f} ns |",
        f"| D valid before the falling enable | {fall - max(setups):.1f} ns |",
        f"| D held after the falling enable | {min(holds) - fall:.1f} ns |",
        "",
        "The SDC also sets the transition of every input and the load of every Q.",
        "",
        "## Results",
        "",
        "Setup slack is the time by which D precedes the falling enable less the setup time, "
        "and hold slack the time by which it stays after the falling enable less the hold time. "
        "Each row gives the worst pin of the enable, over every `vl_welatch_1` D pin and every "
        "`vl_stbit_1` BL and BL_N pin, which D reaches through the `vl_inv_1` column drivers.",
        "",
        "| Corner | Enable | Setup slack (ns) | Setup endpoint (D edge) | Hold slack (ns) | Hold endpoint (D edge) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for clock, port in ENABLES.items():
            setup = corner.worst("setup", clock)
            hold = corner.worst("hold", clock)
            lines.append(f"| {corner.name} | {port} | {setup.slack:.3f} | {setup.endpoint} "
                         f"({setup.edge}) | {hold.slack:.3f} | {hold.endpoint} ({hold.edge}) |")
    lines += ["", "The least pulse width of each enable is checked at every latch that it drives.",
              "", "| Corner | Enable | Pin | Required (ns) | Actual (ns) | Slack (ns) |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        for clock, port in ENABLES.items():
            pulse = corner.worst_pulse(clock)
            lines.append(f"| {corner.name} | {port} | {pulse.pin} | {pulse.required:.3f} | "
                         f"{pulse.actual:.3f} | {pulse.slack:.3f} |")

    failing = [(corner.name, path.check, path.endpoint, path.edge, path.slack)
               for corner in corners for path in corner.paths if path.slack < 0]
    failing += [(corner.name, "pulse width", pulse.pin, "high", pulse.slack)
                for corner in corners for pulse in corner.pulses if pulse.slack < 0]
    lines += ["", "## Failing paths", ""]
    if failing:
        lines += ["| Corner | Check | Endpoint | Edge | Slack (ns) |", "|---|---|---|---|---|"]
        lines += [f"| {name} | {check} | {pin} | {edge} | {slack:.3f} |"
                  for name, check, pin, edge, slack in failing]
    else:
        lines.append("No path fails at any corner.")

    lines += ["", "## Warnings", "",
              "Every D, BL and BL_N pin is constrained. The outputs carry no timing, because a "
              "configuration bit is read only after its write, so Q and the supply ports are "
              "the unconstrained endpoints. OpenSTA gives these warnings:", ""]
    for corner in corners:
        for warning in corner.warnings or ["none"]:
            lines.append(f"- {corner.name}: {warning}")
        lines.append(f"- {corner.name}: unconstrained endpoints {', '.join(corner.unconstrained)}")

    lines += ["", "## Notes", "",
              "OpenSTA reports a latch's setup slack to the opening (rising) edge of its enable "
              "and lets data borrow time up to the falling edge less setup. The slack against "
              "the falling edge is that slack plus the borrow that is still left (max time "
              "borrow less actual time borrow). Both D edges are reported for every pin, because "
              "OpenSTA picks a latch path without regard to the setup time of its edge. "
              "`tests/test_block_timing.py` checks the tt setup slack of word0_bit0/D by hand "
              "from the Liberty setup table.",
              "", "Run `make block` to rebuild the block and this report, and read "
              "`build/rf4x4/sta_tt.txt` (and ss, ff) for the full paths."]
    return failing, "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the routed rf4x4 at every corner.")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        for needed in (ROOT / "build" / "rf4x4" / "rf4x4_final.v",
                       ROOT / "build" / "rf4x4" / "rf4x4.spef"):
            if not needed.is_file():
                raise TimingError(f"no {needed}, run the block flow first")
        corners = [run(corner) for corner in CORNERS]
        failing, text = write_timing(corners)
    except TimingError as error:
        say(f"error: {error}")
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    for name, check, pin, edge, slack in failing:
        say(f"failing {name} {check} {pin} {edge} {slack:.3f} ns")
    say(f"wrote {args.output}, {len(failing)} failing paths")
    return 0


if __name__ == "__main__":
    sys.exit(main())
