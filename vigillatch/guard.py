# Guard rules checker

import argparse
import fractions
import json
import math
import os
import pathlib
import sys

import klayout.db as db

from vigillatch import cells, row


# half a database unit, so a spacing drawn exactly at the limit passes
TOLERANCE = 0.0005

RINGS = {
    "G1": {"ring": "p+", "device": "NMOS", "supply": "VSS"},
    "G2": {"ring": "n+", "device": "PMOS", "supply": "VDD"},
}

GDS_HEADER = b"\x00\x06\x00\x02"


class GuardError(Exception):
    """An input that the checker can't read, so no rule can be judged."""


def say(text, stream=None):
    print(text, file=stream or sys.stdout, flush=True)


# inputs

def checked_halves(cell, halves):
    try:
        first, second = halves
    except (TypeError, ValueError):
        raise GuardError(f"{cell}: the bit needs two halves of storage labels, not {halves!r}")
    for half in (first, second):
        if isinstance(half, str) or not all(isinstance(name, str) for name in half):
            raise GuardError(f"{cell}: a half must be a tuple of labels, not {half!r}")
    first, second = tuple(first), tuple(second)
    if not first or not second:
        raise GuardError(f"{cell}: the bit has no storage nodes in one of its halves {halves!r}")
    both = set(first) & set(second)
    if both:
        raise GuardError(f"{cell}: labels {sorted(both)} stand in both halves")
    return first, second


def read_layout(path, cell):
    path = pathlib.Path(path)
    if not path.is_file():
        raise GuardError(f"{cell}: no GDS at {path}")

    # check the header first, because KLayout also reads OASIS, DXF and CIF
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise GuardError(f"{cell}: {path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"{cell}: {path} can't be read ({error})")
    if layout.cell(cell) is None:
        raise GuardError(f"{cell}: no cell {cell} in {path}")
    return layout


def top_labels(layout, top):
    """Text and place of every Metal1 label in the top cell's own shapes."""
    index = layout.find_layer(db.LayerInfo(*row.METAL1_TEXT))
    if index is None:
        return []
    return [(shape.text.string, shape.text.trans.disp)
            for shape in top.shapes(index).each(db.Shapes.STexts)]


# geometry and nets

class Extraction:
    """Flat layers of the top cell and its nets, which its labels name."""

    def __init__(self, layout, top):
        self.labels = top_labels(layout, top)
        layout.flatten(top.cell_index(), -1, True)

        def flat(layer):
            return db.Region(layout.begin_shapes(top, layout.layer(db.LayerInfo(*layer))))

        self.activ = flat(row.ACTIV)
        self.poly = flat(row.GATPOLY)
        self.contacts = flat(row.CONT)
        self.psd = flat(row.PSD)
        self.nwell = flat(row.NWELL)

        # nets through diffusion, poly, contacts and Metal1
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def make(layer, name):
            return self.netlist.make_layer(layout.layer(db.LayerInfo(*layer)), name)

        activ = make(row.ACTIV, "activ")
        poly = make(row.GATPOLY, "poly")
        contact = make(row.CONT, "contact")
        self.metal1 = make(row.METAL1, "metal1")
        label = self.netlist.make_text_layer(layout.layer(db.LayerInfo(*row.METAL1_TEXT)), "metal1_label")
        self.sd = activ - poly
        self.netlist.register(self.sd, "sd")
        for layer in (self.sd, poly, contact, self.metal1):
            self.netlist.connect(layer)
        self.netlist.connect(self.sd, contact)
        self.netlist.connect(poly, contact)
        self.netlist.connect(contact, self.metal1)
        self.netlist.connect(self.metal1, label)
        self.netlist.extract_netlist()

        self.channels = self.activ & self.poly
        self.diffusions = self.activ - self.poly

    def nets(self, name):
        """Nets under every label of that name, None for a label off Metal1."""
        return [self.netlist.probe_net(self.metal1, place)
                for text, place in self.labels if text == name]

    def diffusion(self, nets):
        region = db.Region()
        for net in nets:
            if net is not None:
                region += self.netlist.shapes_of_net(net, self.sd, True)
        return region.merged()


def point_to_segment(point, start, end):
    """Squared distance from a point to a segment, exact in integer units."""
    dx, dy = end.x - start.x, end.y - start.y
    px, py = point.x - start.x, point.y - start.y
    length = dx * dx + dy * dy
    along = px * dx + py * dy
    if length == 0 or along <= 0:
        return px * px + py * py
    if along >= length:
        return (point.x - end.x) ** 2 + (point.y - end.y) ** 2
    cross = px * dy - py * dx
    return fractions.Fraction(cross * cross, length)


def box_gap(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return dx * dx + dy * dy


def squared_distance(first, second, best=None):
    """Least squared distance between two regions, zero where they touch."""
    for one in first.each():
        for other in second.each():
            if best is not None and box_gap(one.bbox(), other.bbox()) >= best:
                continue
            if not db.Region(one).interacting(db.Region(other)).is_empty():
                return 0

            # apart, so the least distance lies at an end of an edge
            edges = [(edge.p1, edge.p2) for edge in one.each_edge()]
            others = [(edge.p1, edge.p2) for edge in other.each_edge()]
            for start, end in edges:
                for point in (pair[0] for pair in others):
                    value = point_to_segment(point, start, end)
                    if best is None or value < best:
                        best = value
            for start, end in others:
                for point in (pair[0] for pair in edges):
                    value = point_to_segment(point, start, end)
                    if best is None or value < best:
                        best = value
    return best


# rules

def ring_verdict(cell, rule, extraction, devices):
    spec = RINGS[rule]
    name, device, supply = spec["ring"], spec["device"], spec["supply"]

    def fail(text):
        return {"verdict": "fail", "message": f"{cell}: {rule} FAIL: {text}"}

    if devices.is_empty():
        return fail(f"no {device} found on the storage nodes")

    # find a ring polygon with a hole around every device
    if name == "p+":
        rings = ((extraction.activ & extraction.psd) - extraction.nwell).merged()
    else:
        rings = ((extraction.activ & extraction.nwell) - extraction.psd).merged()
    ring = None
    for polygon in rings.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (devices - inside).is_empty():
                ring = db.Region(polygon)
                break
        if ring is not None:
            break
    if ring is None:
        return fail(f"{name} ring has a gap or does not enclose every {device} of the storage pair")

    # contacts and supply net
    if extraction.contacts.interacting(ring).is_empty():
        return fail(f"{name} ring has no contact")
    nets = [net for net in extraction.nets(supply) if net is not None]
    if not nets:
        return fail(f"no {supply} label on Metal1")
    ring_diffusion = extraction.diffusions & ring
    if ring_diffusion.is_empty() or not (ring_diffusion - extraction.diffusion(nets)).is_empty():
        return fail(f"{name} ring is not connected to {supply}")
    return {"verdict": "pass", "message": f"{cell}: {rule} pass"}


def check_cell(gds_path, cell_name, halves, spacing_min):
    """Judge G1, G2 and G3 on one bit, raising GuardError where the inputs can't be read."""
    halves = checked_halves(cell_name, halves)
    layout = read_layout(gds_path, cell_name)
    top = layout.cell(cell_name)
    extraction = Extraction(layout, top)

    # storage nets
    nodes = {}
    for name in halves[0] + halves[1]:
        nets = extraction.nets(name)
        if not nets:
            raise GuardError(f"{cell_name}: no label {name} in the top cell")
        if any(net is None for net in nets):
            raise GuardError(f"{cell_name}: label {name} is not on Metal1")
        nodes[name] = extraction.diffusion(nets)
        if nodes[name].is_empty():
            raise GuardError(f"{cell_name}: the net of label {name} has no diffusion")

    # devices of the storage pair
    storage = db.Region()
    for region in nodes.values():
        storage += region
    nmos = (extraction.channels - extraction.nwell).interacting(storage)
    pmos = (extraction.channels & extraction.nwell).interacting(storage)
    rules = {
        "G1": ring_verdict(cell_name, "G1", extraction, nmos),
        "G2": ring_verdict(cell_name, "G2", extraction, pmos),
    }

    # least spacing between the halves
    best, pair = None, None
    for first in halves[0]:
        for second in halves[1]:
            value = squared_distance(nodes[first], nodes[second], best)
            if best is None or value < best:
                best, pair = value, (first, second)
    distance = math.sqrt(best) * layout.dbu
    spacing = round(distance, 3)
    if distance >= spacing_min - TOLERANCE:
        rules["G3"] = {"verdict": "pass", "message": f"{cell_name}: G3 pass"}
    else:
        rules["G3"] = {"verdict": "fail",
                       "message": f"{cell_name}: G3 FAIL: {pair[0]} to {pair[1]} is {spacing:.3f} um, "
                                  f"under {spacing_min:.3f} um"}

    messages = [rules[rule]["message"] for rule in ("G1", "G2", "G3")]
    messages.append(f"{cell_name}: node spacing {spacing:.3f} um ({pair[0]} to {pair[1]})")
    passed = all(verdict["verdict"] == "pass" for verdict in rules.values())
    return {
        "cell": cell_name,
        "gds": str(gds_path),
        "verdict": "pass" if passed else "fail",
        "rules": rules,
        "spacing": {"um": spacing, "labels": list(pair), "limit_um": spacing_min},
        "messages": messages,
    }


# library

def library_bits():
    bits = getattr(cells, "BITS", None)
    if not isinstance(bits, dict):
        raise GuardError("vigillatch.cells has no BITS table of storage bits")
    return bits


def check_named(name, bits, gds_dir):
    """Result of one cell, or its error entry."""
    if name not in bits:
        return {"cell": name, "verdict": "error", "error": f"{name}: not a bit of the library"}
    bit, halves = bits[name]
    gds = pathlib.Path(gds_dir) / f"{name}.gds"
    try:
        limit = row.node_spacing_min(bit)
        result = check_cell(gds, name, halves, limit)
    except GuardError as error:
        return {"cell": name, "bit": bit, "gds": str(gds), "verdict": "error", "error": str(error)}
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        return {"cell": name, "bit": bit, "gds": str(gds), "verdict": "error",
                "error": f"{name}: {type(error).__name__}: {error}"}
    result["bit"] = bit
    return result


def check_library(names, gds_dir, report):
    entries = {}
    bits, error = {}, None
    try:
        bits = library_bits()
        names = list(names) or sorted(bits)
        if not names:
            raise GuardError("the library has no bits to check")
    except GuardError as problem:
        error = str(problem)
        say(error)
        names = []

    # check each bit
    for name in names:
        say(f"{name}: checking")
        entry = check_named(name, bits, gds_dir)
        for line in entry.get("messages", [entry.get("error")]):
            say(line)
        entry.pop("messages", None)
        entries[name] = entry

    passed = error is None and all(entry["verdict"] == "pass" for entry in entries.values())
    summary = {"verdict": "pass" if passed else "fail", "cells": entries}
    if error is not None:
        summary["error"] = error

    # write the report
    report = pathlib.Path(report)
    try:
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(json.dumps(summary, indent=2) + "\n")
    except OSError as problem:
        say(f"guard: can't write {report}: {problem}")
        return 1
    say(f"guard: {summary['verdict']}, report in {report}")
    return 0 if passed else 1


# signoff bench

DEVICE_NODES = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "q": 3, "j": 3, "e": 4, "g": 4}


def spice_nets(path):
    """Net names of each subcircuit of a SPICE netlist, folded to lower case as SPICE reads them."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        text = raw.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    circuits = {}
    current = None
    for text in lines:
        words = [word for word in text.lower().split() if "=" not in word and word != "params:"]
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = circuits.setdefault(words[1], set())
            current.update(words[2:])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            current.update(words[1:-1])
        elif current is not None and words[0][0] in DEVICE_NODES:
            current.update(words[1:1 + DEVICE_NODES[words[0][0]]])
    return circuits


def bench(gds_dir):
    """Check each bit of SIGNOFF_NETLIST and print the spacing figures alone on stdout."""
    def fail(text):
        say(f"guard: {text}", sys.stderr)
        return 1

    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return fail("SIGNOFF_NETLIST is not set")
    try:
        circuits = spice_nets(netlist)
    except (OSError, UnicodeDecodeError) as error:
        return fail(f"can't read {netlist}: {error}")
    try:
        bits = library_bits()
    except GuardError as error:
        return fail(str(error))

    # find the bits by their subcircuit names
    found = [name for name in bits if name.lower() in circuits]
    if not found:
        return fail(f"{netlist} holds no bit of the library: {sorted(circuits)}")
    named = [bits[cell][0] for cell in found]
    if len(set(named)) != len(named):
        return fail(f"{netlist} holds {found}, whose spacing figures would share a name ({named})")

    status = 0
    for cell in found:
        bit, halves = bits[cell]
        say(f"guard: {cell} ({bit}) from {netlist}", sys.stderr)

        # storage labels in the extracted netlist
        nets = circuits[cell.lower()]
        absent = [name for half in halves for name in half if name.lower() not in nets]
        if absent:
            say(f"guard: {cell}: storage nets {absent} are not in {netlist}", sys.stderr)
            status = 1
            continue

        entry = check_named(cell, bits, gds_dir)
        for line in entry.get("messages", [entry.get("error")]):
            say(line, sys.stderr)
        if "spacing" in entry:
            say(f"spacing_{bit}_um = {entry['spacing']['um']:.3f}")
        if entry["verdict"] != "pass":
            status = 1
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vigillatch.guard",
                                     description="Check guard rings G1 and G2 and node spacing G3 of the bits.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="bits to check (default: every bit)")
    parser.add_argument("--gds-dir", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--report", default="build/guard/report.json", help="JSON report to write")
    parser.add_argument("--bench", action="store_true",
                        help="signoff bench: check the bits of $SIGNOFF_NETLIST and print their figures")
    args = parser.parse_args(argv)
    if args.bench:
        if args.cells:
            parser.error("--bench takes its cells from SIGNOFF_NETLIST")
        return bench(args.gds_dir)
    return check_library(args.cells, args.gds_dir, args.report)


if __name__ == "__main__":
    sys.exit(main())
