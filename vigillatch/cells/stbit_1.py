# Classical Schmitt-trigger bit

import math

from vigillatch import row
from vigillatch.bit import Loop, WritePort
from vigillatch.circuit import Circuit, Mos, Port
from vigillatch.layout import frame, strip
from vigillatch.layout.placement import Placement, rect
from vigillatch.logic import Logic

NAME = "vl_stbit_1"
LOGIC = Logic.for_latch("WL", "BL", "Q", nodes=("A", "B"), complement="BL_N")
LENGTH = 0.45

# device widths in um
SIZES = {
    "n0": 0.99,         # lower series NMOS
    "n1": 0.99,         # upper series NMOS, drain on the storage node
    "n2": 0.99,         # NMOS feedback from VDD to the NMOS inner node
    "p0": 1.99,         # upper series PMOS
    "p1": 1.99,         # lower series PMOS, drain on the storage node
    "p2": 1.99,         # PMOS feedback from VSS to the PMOS inner node
    "access": 0.99,     # NMOS from BL or BL_N to the storage node
    "out_n": 0.99,      # output inverter
    "out_p": 1.99,
}

# the bit's name in the specification, and the storage nets of each half, which hold opposite levels
SPEC = "stbit"
HALVES = (("A", "XA", "YA"), ("B", "XB", "YB"))

# held with WL low, and each bit line opposing the node that it writes
LOOP = Loop(("a", "b"), ("xa", "ya", "xb", "yb"), {"WL": "0", "BL": "b", "BL_N": "a"}, "Q")
WRITE_PORT = WritePort("WL", {"BL": 1, "BL_N": 0})


def schmitt(side, node_in, node_out, sizes):
    """One classical Schmitt trigger from node_in to node_out."""
    inner_n = "X" + side
    inner_p = "Y" + side
    return [
        Mos(f"MP0{side}", inner_p, node_in, "VDD", "VDD", "sg13_hv_pmos", sizes["p0"], LENGTH),
        Mos(f"MP1{side}", node_out, node_in, inner_p, "VDD", "sg13_hv_pmos", sizes["p1"], LENGTH),
        Mos(f"MN1{side}", node_out, node_in, inner_n, "VSS", "sg13_hv_nmos", sizes["n1"], LENGTH),
        Mos(f"MN0{side}", inner_n, node_in, "VSS", "VSS", "sg13_hv_nmos", sizes["n0"], LENGTH),
        Mos(f"MN2{side}", "VDD", node_out, inner_n, "VSS", "sg13_hv_nmos", sizes["n2"], LENGTH),
        Mos(f"MP2{side}", "VSS", node_out, inner_p, "VDD", "sg13_hv_pmos", sizes["p2"], LENGTH),
    ]


def circuit(sizes=SIZES):
    bit = Circuit(NAME, [Port("WL", "input"), Port("BL", "input"), Port("BL_N", "input"),
                         Port("Q", "output"),
                         Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")])

    # storage pair, A written from BL
    bit.devices += schmitt("A", "B", "A", sizes)
    bit.devices += schmitt("B", "A", "B", sizes)

    # write port
    bit.devices += [
        Mos("MNWA", "A", "WL", "BL", "VSS", "sg13_hv_nmos", sizes["access"], LENGTH),
        Mos("MNWB", "B", "WL", "BL_N", "VSS", "sg13_hv_nmos", sizes["access"], LENGTH),
    ]

    # output inverter, Q = A
    bit.devices += [
        Mos("MNQ", "Q", "B", "VSS", "VSS", "sg13_hv_nmos", sizes["out_n"], LENGTH),
        Mos("MPQ", "Q", "B", "VDD", "VDD", "sg13_hv_pmos", sizes["out_p"], LENGTH),
    ]
    return bit


# crossings of A and B in the empty PMOS area over the access devices
CROSS_A = 4.90                                     # A crossing the middle
CROSS_B = 6.16                                     # B crossing the middle

# pins on tracks
WL_TRACK = 5 * row.TRACK_PITCH                     # 2.10, lowest of five over the access gate
BL_TRACK = 3 * row.TRACK_PITCH                     # 1.26, lower of two in the bit-line column
Q_TRACK = 8 * row.TRACK_PITCH                      # 3.36, upper of two between the rings
PAD_LONG, PAD_SHORT = row.VIA1_PAD
PIN_REACH = 0.09                                   # a bit-line pin may widen this far toward the middle
Q_CLEAR = round(PAD_SHORT / 2 + row.M1_SPACE + row.M1_WIDTH / 2, 3)   # Q pin to the next wire


def _place(cell, sizes, left):
    """Draw the bit with its p+ ring's outer side at x = left; returns the named positions."""
    wn, wp = sizes["n0"], sizes["p0"]
    y_n, y_p = row.STORE_NMOS_Y, row.STORE_PMOS_Y
    space = row.ACTIV_SPACE

    # strips left of the access devices
    x = left + frame.RING_GAP
    f1n = strip.strip(cell, "nmos", x, y_n, sizes["n2"], [("VDD", "far"), ("N2A",), ("XA", None)], LENGTH)
    x_q = round(f1n.columns["VDD"] - Q_CLEAR, 3)
    f1p = strip.strip(cell, "pmos", x + strip.FAR - strip.END, y_p, sizes["p2"],
                      [("VSS", None), ("P2A",), ("YA", None)], LENGTH)
    x = f1n.activ.x1 + space
    mainn = strip.strip(cell, "nmos", x, y_n, wn,
                        [("Q", None), ("NQ",), ("VSS", None), ("N0A",), ("XA", None), ("N1A",),
                         ("A", None), ("NA",), ("BL", None)], LENGTH)
    mainp = strip.strip(cell, "pmos", x, y_p, wp,
                        [("Q", None), ("PQ",), ("VDD", None), ("P0A",), ("YA", None), ("P1A",),
                         ("A", None)], LENGTH)

    # middle: two feedthroughs between the bit lines
    bl = mainn.columns["BL"]
    x_b = round(bl + strip.HALF + PIN_REACH + row.M1_SPACE + strip.HALF, 3)
    x_a = round(x_b + row.M1_WIDTH + row.M1_SPACE, 3)
    bl_n = _complement_column(x_a)
    x = round(bl_n - (row.CONTACT_IN_ACTIV + frame.CUT / 2), 3)
    rightn = strip.strip(cell, "nmos", x, y_n, wn,
                         [("BL_N", None), ("NB",), ("B", None), ("N1B",), ("XB", None), ("N0B",),
                          ("VSS", None)], LENGTH)
    rightp = strip.strip(cell, "pmos", rightn.gates["N1B"] - LENGTH / 2 - strip.END, y_p, wp,
                         [("B", None), ("P1B",), ("YB", None), ("P0B",), ("VDD", None)], LENGTH)
    x = rightn.activ.x1 + space
    f2n = strip.strip(cell, "nmos", x, y_n, sizes["n2"], [("XB", None), ("N2B",), ("VDD", "far")], LENGTH)
    f2p = strip.strip(cell, "pmos", x, y_p, sizes["p2"], [("YB", None), ("P2B",), ("VSS", None)], LENGTH)
    right_ring = round(f2n.activ.x1 + frame.RING_GAP, 3)
    return {"x_q": x_q, "x_b": x_b, "x_a": x_a, "right_ring": right_ring,
            "f1n": f1n, "f1p": f1p, "mainn": mainn, "mainp": mainp,
            "rightn": rightn, "rightp": rightp, "f2n": f2n, "f2p": f2p}


def describe(sizes=SIZES):
    bit = circuit(sizes)
    frame.check_sizes(NAME, sizes, ("n0", "n1", "access", "out_n", "n2"), ("p0", "p1", "out_p", "p2"),
                      {"main NMOS": ("n0", "n1", "access", "out_n"), "main PMOS": ("p0", "p1", "out_p")})

    left, sites = _frame(sizes)
    cell = Placement(NAME, sites=sites)
    spot = _place(cell, sizes, left)
    _wire(cell, sizes, spot)
    frame.rings(cell, left, spot["right_ring"], _busy(spot, "low"), _busy(spot, "high"))
    cell.draw_nwell()
    cell.draw_rails()
    return bit, cell


def _wire(cell, sizes, spot):
    """Route the bit on Metal1 and poly; pins and labels included."""
    y_n, y_p = row.STORE_NMOS_Y, row.STORE_PMOS_Y
    wn, wp = sizes["n0"], sizes["p0"]
    mid_n, mid_p = y_n + wn / 2, y_p + wp / 2
    f1n, f1p, f2n, f2p = spot["f1n"], spot["f1p"], spot["f2n"], spot["f2p"]
    mainn, mainp, rightn, rightp = spot["mainn"], spot["mainp"], spot["rightn"], spot["rightp"]
    x_q, x_b, x_a = spot["x_q"], spot["x_b"], spot["x_a"]
    feedback_n, feedback_p = y_n + sizes["n2"] / 2, y_p + sizes["p2"] / 2
    band = row.CONTACT_IN_POLY

    def wire(*points):
        return strip.wire(cell, points)

    # output inverter, looped round the left feedback strip
    q_n, q_p = mainn.columns["Q"], mainp.columns["Q"]
    wire((q_n, mid_n), (q_n, frame.BB), (x_q, frame.BB), (x_q, frame.PT), (q_p, frame.PT), (q_p, mid_p))

    # inner nodes of each gate
    for low, high, net, level, low_mid, high_mid in (
            (f1n, mainn, "XA", frame.TB, feedback_n, mid_n),
            (rightn, f2n, "XB", frame.TB, mid_n, feedback_n),
            (f1p, mainp, "YA", frame.PB, feedback_p, mid_p),
            (rightp, f2p, "YB", frame.PB, mid_p, feedback_p)):
        left_x, right_x = low.columns[net], high.columns[net]
        wire((left_x, low_mid), (left_x, level), (right_x, level), (right_x, high_mid))
        cell.label(net, frame.spot((left_x + right_x) / 2, level))

    # storage nodes to their own feedback gates, over the rings
    for node, nmos, pmos, feedback_nmos, feedback_pmos, gate_n, gate_p in (
            ("A", mainn, mainp, f1n, f1p, "N2A", "P2A"), ("B", rightn, rightp, f2n, f2p, "N2B", "P2B")):
        x = nmos.columns[node]
        wire((x, mid_n), (x, mid_p))
        cell.label(node, frame.spot(x, Q_TRACK))
        gate = feedback_nmos.gates[gate_n]
        wire((x, frame.TR), (gate, frame.TR), (gate, frame.TB))
        strip.gate_contact(cell, gate, frame.TOP_BAND, y_n + sizes["n2"] + row.POLY_ENDCAP, LENGTH)
        gate = feedback_pmos.gates[gate_p]
        wire((x, frame.BR), (gate, frame.BR), (gate, frame.PB))
        strip.gate_contact(cell, gate, frame.PMOS_LOW_BAND, y_p - row.POLY_ENDCAP, LENGTH)

    # feedback drains to the rings, and the strips' own supplies to the rails
    for nmos, pmos in ((f1n, f1p), (f2n, f2p)):
        x = nmos.columns["VDD"]
        wire((x, feedback_n), (x, frame.RING_TAP_N))
        strip.cut(cell, "hvnsc", x, frame.RING_TAP_N)
        x = pmos.columns["VSS"]
        wire((x, feedback_p), (x, frame.RING_TAP_P))
        strip.cut(cell, "hvpsc", x, frame.RING_TAP_P)
    for nmos, pmos in ((mainn, mainp), (rightn, rightp)):
        wire((nmos.columns["VSS"], mid_n), (nmos.columns["VSS"], 0.0))
        wire((pmos.columns["VDD"], mid_p), (pmos.columns["VDD"], row.HEIGHT))

    # input gates of each half on poly bars under the NMOS and over the PMOS
    low = (frame.LOW_BAND - band, frame.LOW_BAND + frame.CUT + band)
    high = (frame.PMOS_TOP_BAND - band, frame.PMOS_TOP_BAND + frame.CUT + band)
    for nmos, pmos, gates_n, gates_p, entry_n, entry_p in (
            (mainn, mainp, ("NQ", "N0A", "N1A"), ("PQ", "P0A", "P1A"), "N1A", "P1A"),
            (rightn, rightp, ("N1B", "N0B"), ("P1B", "P0B"), "N1B", "P1B")):
        strip.join_gates(cell, [nmos.gates[name] for name in gates_n], LENGTH, y_n, *low)
        strip.gate_contact(cell, nmos.gates[entry_n], frame.LOW_BAND, low[1], LENGTH)
        strip.join_gates(cell, [pmos.gates[name] for name in gates_p], LENGTH, y_p + wp, *high)
        strip.gate_contact(cell, pmos.gates[entry_p], frame.PMOS_TOP_BAND, high[0], LENGTH)

    # cross the middle: B down the left feedthrough, A down the right one
    wire((mainn.gates["N1A"], frame.BB), (x_b, frame.BB))
    wire((mainp.gates["P1A"], frame.PT), (x_b, frame.PT))
    wire((x_a, frame.BB), (rightn.gates["N1B"], frame.BB))
    wire((x_a, frame.PT), (rightp.gates["P1B"], frame.PT))
    wire((mainp.columns["A"], CROSS_A), (x_a, CROSS_A))
    wire((rightp.columns["B"], CROSS_B), (x_b, CROSS_B))
    for x, crossing in ((x_b, CROSS_A), (x_a, CROSS_B)):
        bottom, top = frame.jumper(cell, x, crossing)
        wire((x, frame.BB), (x, bottom))
        wire((x, top), (x, frame.PT))

    # write port: word line on a poly bar over the access gates
    gate_a, gate_b = mainn.gates["NA"], rightn.gates["NB"]
    strip.join_gates(cell, [gate_a, gate_b], LENGTH, y_n + wn,
                     frame.TOP_BAND - band, frame.TOP_BAND + frame.CUT + band)
    strip.gate_contact(cell, gate_a, frame.TOP_BAND, frame.TOP_BAND - band, LENGTH)
    pitch = row.TRACK_PITCH
    wire_box = rect(gate_a - PAD_LONG / 2, WL_TRACK - PAD_SHORT / 2,
                    gate_a + PAD_LONG / 2, Q_TRACK + pitch + PAD_SHORT / 2)
    cell.paint("metal1", wire_box)
    cell.pin("WL", rect(wire_box.x0, Q_TRACK - PAD_LONG / 2, x_b - strip.HALF - row.M1_SPACE, wire_box.y1),
             "input")

    # bit-line pins over two tracks each, BL kept clear of the word-line wire above it
    top = min(BL_TRACK + pitch + PAD_LONG / 2, wire_box.y0 - row.M1_SPACE)
    bl = mainn.columns["BL"]
    low, high = _pin_tracks(mainn.columns["A"] + strip.HALF + row.M1_SPACE, x_b - strip.HALF - row.M1_SPACE)
    cell.pin("BL", rect(min(low - PAD_SHORT / 2, bl - strip.HALF), BL_TRACK - PAD_LONG / 2,
                        max(high + PAD_SHORT / 2, bl + strip.HALF), top), "input")
    bl_n = rightn.columns["BL_N"]
    low, high = _pin_tracks(x_a + strip.HALF + row.M1_SPACE, rightn.columns["B"] - strip.HALF - row.M1_SPACE)
    cell.pin("BL_N", rect(min(low - PAD_SHORT / 2, bl_n - strip.HALF), BL_TRACK - PAD_LONG / 2,
                          max(high + PAD_SHORT / 2, bl_n + strip.HALF), BL_TRACK + pitch + PAD_LONG / 2),
             "input")

    # output pin off the loop, two rows between the rings and left of the feedback drains,
    # with a second track on the drain column of the output NMOS
    track = frame.track_after(row.SIDE_KEEPOUT + PAD_SHORT / 2)
    drain = row.m2_tracks(q_n, q_n + strip.HALF + PAD_SHORT / 2)[0]
    cell.pin("Q", rect(track - PAD_SHORT / 2, Q_TRACK - pitch - PAD_LONG / 2,
                       x_q + strip.HALF, Q_TRACK + PAD_LONG / 2), "output",
             extra=(rect(q_n - strip.HALF, BL_TRACK - PAD_LONG / 2, drain + PAD_SHORT / 2,
                         BL_TRACK + PAD_LONG / 2),))


def _frame(sizes):
    """Ring offset that puts the access gate on a Metal2 track, and the width in sites."""
    spot = _place(Placement("probe", sites=1), sizes, 0.0)
    gate = spot["mainn"].gates["NA"]
    left = round(frame.track_after(gate + row.RING_SIDE_INSET) - gate, 3)
    width = spot["right_ring"] + left + row.RING_SIDE_INSET
    return left, math.ceil(round(width / row.SITE_WIDTH, 6))


def positions(sizes=SIZES):
    """Strips and feedthroughs of the drawn bit, for tests that compare the layout."""
    left, sites = _frame(sizes)
    return _place(Placement("probe", sites=sites), sizes, left)


def _pin_tracks(low, high):
    """The two neighbouring tracks whose Via1 pads fit between low and high."""
    tracks = row.m2_tracks(low + PAD_SHORT / 2, high - PAD_SHORT / 2)
    if len(tracks) < row.PIN_TRACKS:
        raise ValueError(f"{NAME}: {len(tracks)} Metal2 tracks between x = {low} and {high}")
    return tracks[0], tracks[row.PIN_TRACKS - 1]


def _complement_column(x_a):
    """BL_N contact column, placed so that two Via1 pads fit between the feedthrough and B."""
    nearest = round(x_a + strip.HALF + row.M1_SPACE + PIN_REACH + strip.HALF, 3)
    first = row.m2_tracks(x_a + strip.HALF + row.M1_SPACE + PAD_SHORT / 2, x_a + 2 * row.SITE_WIDTH)[0]
    last = first + (row.PIN_TRACKS - 1) * row.SITE_WIDTH
    to_b = 2 * (strip.COLUMN + LENGTH / 2)
    return max(nearest, round(last + PAD_SHORT / 2 + row.M1_SPACE + strip.HALF - to_b, 3))


def _busy(spot, side):
    """x spans of the wires that run along the inside of a ring's rail side."""
    mainn, rightn = spot["mainn"], spot["rightn"]
    x_q, x_b, x_a = spot["x_q"], spot["x_b"], spot["x_a"]
    entry = "N1A" if side == "low" else "P1A"
    other = "N1B" if side == "low" else "P1B"
    left_strip = mainn if side == "low" else spot["mainp"]
    right_strip = rightn if side == "low" else spot["rightp"]
    q = left_strip.columns["Q"]
    return [(x_q, q), (left_strip.gates[entry], x_b), (x_a, right_strip.gates[other])]
