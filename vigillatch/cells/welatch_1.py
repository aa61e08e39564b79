# Write-enabled Schmitt-trigger bit

import math

from vigillatch import row
from vigillatch.bit import Loop, WritePort
from vigillatch.cells.stbit_1 import LENGTH, schmitt
from vigillatch.circuit import Circuit, Mos, Port
from vigillatch.layout import frame, strip
from vigillatch.layout.placement import Placement, rect
from vigillatch.logic import Logic

NAME = "vl_welatch_1"
LOGIC = Logic.for_latch("WE", "D", "Q", nodes=("A", "B"), followers=("FB",))

# device widths in um
SIZES = {
    "n0": 0.99, "n1": 0.99, "n2": 0.99,     # Schmitt triggers, as vl_stbit_1
    "p0": 1.99, "p1": 1.99, "p2": 1.99,
    "gate_n": 0.99,     # NMOS of the write and feedback transmission gates
    "gate_p": 1.99,     # PMOS of the write and feedback transmission gates
    "in_n": 0.99,       # D and WE inverters
    "in_p": 1.99,
    "out_n": 0.99,      # output inverter
    "out_p": 1.99,
}

# The bit's name in the specification, and the storage nets of each half. FB is
# gate B's output ahead of the feedback transmission gate, at B's level while the bit holds.
SPEC = "welatch"
HALVES = (("A", "XA", "YA"), ("B", "XB", "YB", "FB"))

# WE low closes the feedback gate from FB to B and opens the write gate, and D opposes A
LOOP = Loop(("a", "b"), ("xa", "ya", "xb", "yb", "fb"), {"WE": "0", "D": "b"}, "Q")

# A pulse-width search put a at 0.17 to 0.27 of the supply at the shortest
# pulse that writes, at all five corners (doc/write.md)
WRITE_PORT = WritePort("WE", {"D": 1}, share=0.25)


def circuit(sizes=SIZES):
    bit = Circuit(NAME, [Port("D", "input"), Port("WE", "input"), Port("Q", "output"),
                         Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")])

    # storage pair: gate B reaches B through the feedback gate, which WE opens
    bit.devices += schmitt("A", "B", "A", sizes)
    bit.devices += schmitt("B", "A", "FB", sizes)
    bit.devices += [
        Mos("MNFB", "B", "WE_N", "FB", "VSS", "sg13_hv_nmos", sizes["gate_n"], LENGTH),
        Mos("MPFB", "B", "WE", "FB", "VDD", "sg13_hv_pmos", sizes["gate_p"], LENGTH),
    ]

    # write port: D_N onto B while WE is high, so A and Q follow D
    bit.devices += [
        Mos("MNWR", "B", "WE", "D_N", "VSS", "sg13_hv_nmos", sizes["gate_n"], LENGTH),
        Mos("MPWR", "B", "WE_N", "D_N", "VDD", "sg13_hv_pmos", sizes["gate_p"], LENGTH),
    ]

    # input inverters
    bit.devices += [
        Mos("MND", "D_N", "D", "VSS", "VSS", "sg13_hv_nmos", sizes["in_n"], LENGTH),
        Mos("MPD", "D_N", "D", "VDD", "VDD", "sg13_hv_pmos", sizes["in_p"], LENGTH),
        Mos("MNE", "WE_N", "WE", "VSS", "VSS", "sg13_hv_nmos", sizes["in_n"], LENGTH),
        Mos("MPE", "WE_N", "WE", "VDD", "VDD", "sg13_hv_pmos", sizes["in_p"], LENGTH),
    ]

    # output inverter, Q = A
    bit.devices += [
        Mos("MNQ", "Q", "B", "VSS", "VSS", "sg13_hv_nmos", sizes["out_n"], LENGTH),
        Mos("MPQ", "Q", "B", "VDD", "VDD", "sg13_hv_pmos", sizes["out_p"], LENGTH),
    ]
    return bit


# heights in the guarded frame (centre lines)
CROSS_A = 4.90                  # A from gate A's drains over the B feedthrough
CROSS_B = 5.64                  # B from the transmission gates, through the PMOS row
WE_LANE = 3.00                  # WE on poly between the rings, under the wires that cross it
PIN_TRACK = 8 * row.TRACK_PITCH                           # 3.36, D and WE between the rings
Q_TRACKS = (12 * row.TRACK_PITCH, 13 * row.TRACK_PITCH)   # 5.04 and 5.46, Q in the PMOS row

# PMOS columns that B passes are contacted only below or above its wire
CLEAR = round(row.M1_WIDTH / 2 + row.M1_SPACE - (row.CONTACT_IN_ACTIV - row.M1_ENDCAP), 3)
BELOW = round(CROSS_B - CLEAR, 3)
ABOVE = round(CROSS_B + CLEAR, 3)

SPACING = 2.20                  # A's drains to the nearest diffusion of B's half (G3)
JUMPER_PITCH = 0.48             # feedthroughs whose jumpers overlap in height keep Gat.b
WIRE_PITCH = round(row.M1_WIDTH + row.M1_SPACE, 3)
# Gate B's inputs are contacted in the Activ gap left of its VSS drop, so the XB column
# beside that contact is cut back to keep M1.b above it
PAD_TOP = round(frame.LOW_BAND + frame.CUT + row.M1_ENDCAP, 3)
XB_LOW = round(PAD_TOP + row.M1_SPACE - (row.CONTACT_IN_ACTIV - row.M1_ENDCAP), 3)
PAD_LONG, PAD_SHORT = row.VIA1_PAD
Q_CLEAR = round(PAD_SHORT / 2 + row.M1_SPACE + row.M1_WIDTH / 2, 3)
PIN_CLEAR = round(row.M1_WIDTH / 2 + row.M1_SPACE, 3)     # pin edge to the centre of another wire


def _checked(sizes):
    """Refuse sizes that the frame or the shared strips can't hold."""
    frame.check_sizes(NAME, sizes, ("n0", "n1", "n2", "gate_n", "in_n", "out_n"),
                      ("p0", "p1", "p2", "gate_p", "in_p", "out_p"),
                      {"gate A NMOS": ("n0", "n1", "out_n"), "gate A PMOS": ("p0", "p1", "out_p"),
                       "gate B NMOS": ("n0", "n1", "gate_n", "in_n"), "gate B PMOS": ("p0", "p1", "gate_p", "in_p")})


def _place(cell, sizes, left):
    """Draw the strips with the p+ ring's outer side at x = left; returns the named positions."""
    y_n, y_p = row.STORE_NMOS_Y, row.STORE_PMOS_Y
    wn, wp = sizes["n0"], sizes["p0"]
    space = row.ACTIV_SPACE
    below = (y_p, BELOW)
    above = (ABOVE, y_p + wp)

    # gate A with its feedback devices and the output inverter
    x = left + frame.RING_GAP
    f1n = strip.strip(cell, "nmos", x, y_n, sizes["n2"], [("VDD", "far"), ("N2A",), ("XA", None)], LENGTH)
    f1p = strip.strip(cell, "pmos", x + strip.FAR - strip.END, y_p, sizes["p2"],
                      [("VSS", None), ("P2A",), ("YA", None)], LENGTH)
    x = f1n.activ.x1 + space
    mainn = strip.strip(cell, "nmos", x, y_n, wn,
                        [("Q", None), ("NQ",), ("VSS", None), ("N0A",), ("XA", None), ("N1A",),
                         ("A", None)], LENGTH)
    mainp = strip.strip(cell, "pmos", x, y_p, wp,
                        [("Q", None), ("PQ",), ("VDD", None), ("P0A",), ("YA", None), ("P1A",),
                         ("A", None)], LENGTH)

    # two feedthroughs, then gate B's feedback devices at the spacing from A
    edge = mainn.activ.x1
    x_b = round(edge + row.POLY_TO_ACTIV + frame.CUT / 2 + row.CONTACT_IN_POLY, 3)
    x_a = round(x_b + JUMPER_PITCH, 3)
    x = round(edge + SPACING - strip.FAR - LENGTH, 3)
    f2n = strip.strip(cell, "nmos", x, y_n, sizes["n2"],
                      [("VDD", "far"), ("N2B",), ("XB", None, (XB_LOW, y_n + sizes["n2"]))], LENGTH)
    f2p = strip.strip(cell, "pmos", x + strip.FAR - strip.END, y_p, sizes["p2"],
                      [("VSS", None, below), ("P2B",), ("YB", None, below)], LENGTH)

    # gate B, both transmission gates and the D inverter, on one strip each
    x = round(f2n.activ.x1 + space, 3)
    rightn = strip.strip(cell, "nmos", x, y_n, wn,
                         [("VSS", None), ("N0B",), ("XB", None), ("N1B",), ("FB", None), ("NFB",),
                          ("B", None), ("NWR",), ("D_N", None), ("ND",), ("VSS", None)], LENGTH)
    rightp = strip.strip(cell, "pmos", x, y_p, wp,
                         [("VDD", None, above), ("P0B",), ("YB", None, below), ("P1B",),
                          ("FB", None, below), ("PFB",), ("B", None), ("PWR",), ("D_N", None),
                          ("PD",), ("VDD", None)], LENGTH)

    # WE inverter at the right end
    x = rightn.activ.x1 + space
    enable_n = strip.strip(cell, "nmos", x, y_n, sizes["in_n"], [("WE_N", None), ("NE",), ("VSS", None)], LENGTH)
    enable_p = strip.strip(cell, "pmos", x, y_p, sizes["in_p"], [("WE_N", None), ("PE",), ("VDD", None)], LENGTH)
    right_ring = round(enable_n.activ.x1 + frame.RING_GAP, 3)
    return {"x_q": round(f1n.columns["VDD"] - Q_CLEAR, 3), "x_b": x_b, "x_a": x_a,
            "pad": round(rightn.places[0][1] - WIRE_PITCH, 3),
            "right_ring": right_ring, "f1n": f1n, "f1p": f1p, "mainn": mainn, "mainp": mainp,
            "f2n": f2n, "f2p": f2p, "rightn": rightn, "rightp": rightp,
            "enable_n": enable_n, "enable_p": enable_p}


def _d_pin_span(spot):
    """x span that the D pin may take, between the D_N and WE_N wires."""
    low = spot["rightn"].columns["D_N"] + PIN_CLEAR
    high = spot["enable_n"].columns["WE_N"] - PIN_CLEAR
    return low, high


def _two_tracks(low, high):
    """First Metal2 track whose pad and the next track's pad both fit in [low, high], or None."""
    for track in row.m2_tracks(low + PAD_SHORT / 2, high):
        if track + row.M2_TRACK_PITCH + PAD_SHORT / 2 <= high + 1e-9:
            return track
    return None


def _frame(sizes):
    """Ring offset that puts two Metal2 tracks on the D pin, and the width in sites."""
    probe = _place(Placement("probe", sites=1), sizes, 0.0)
    low, high = _d_pin_span(probe)
    width = probe["right_ring"] + row.RING_SIDE_INSET
    for step in range(round(row.M2_TRACK_PITCH / row.GRID)):
        left = round(row.RING_SIDE_INSET + step * row.GRID, 3)
        if _two_tracks(low + left, high + left) is not None:
            return left, math.ceil(round((width + left) / row.SITE_WIDTH, 6))
    raise ValueError(f"{NAME}: no offset gives the D pin two Metal2 tracks")


def positions(sizes=SIZES):
    """Strips and feedthroughs of the drawn bit, for tests that compare the layout."""
    left, sites = _frame(sizes)
    return _place(Placement("probe", sites=sites), sizes, left)


def describe(sizes=SIZES):
    bit = circuit(sizes)
    _checked(sizes)
    left, sites = _frame(sizes)
    cell = Placement(NAME, sites=sites)
    spot = _place(cell, sizes, left)
    _wire(cell, sizes, spot)
    frame.rings(cell, left, spot["right_ring"], *_busy(spot))
    cell.draw_nwell()
    cell.draw_rails()
    return bit, cell


def _wire(cell, sizes, spot):
    """Route the bit on Metal1 and poly; pins and labels included."""
    y_n, y_p = row.STORE_NMOS_Y, row.STORE_PMOS_Y
    wn, wp = sizes["n0"], sizes["p0"]
    mid_n, mid_p = y_n + wn / 2, y_p + wp / 2
    low_p, high_p = (y_p + BELOW) / 2, (ABOVE + y_p + wp) / 2
    f1n, f1p, f2n, f2p = spot["f1n"], spot["f1p"], spot["f2n"], spot["f2p"]
    mainn, mainp, rightn, rightp = spot["mainn"], spot["mainp"], spot["rightn"], spot["rightp"]
    enable_n, enable_p = spot["enable_n"], spot["enable_p"]
    x_b, x_a, pad = spot["x_b"], spot["x_a"], spot["pad"]
    feedback_n, feedback_p = y_n + sizes["n2"] / 2, y_p + sizes["p2"] / 2
    band = row.CONTACT_IN_POLY
    low = (frame.LOW_BAND - band, frame.LOW_BAND + frame.CUT + band)
    high = (frame.PMOS_TOP_BAND - band, frame.PMOS_TOP_BAND + frame.CUT + band)
    low_cut = frame.LOW_BAND + frame.CUT / 2
    top_cut = frame.TOP_BAND + frame.CUT / 2
    pmos_low_cut = frame.PMOS_LOW_BAND + frame.CUT / 2
    pmos_top_cut = frame.PMOS_TOP_BAND + frame.CUT / 2

    def wire(*points):
        return strip.wire(cell, points)

    # output inverter, looped round the left feedback strip
    x_q = spot["x_q"]
    q_n, q_p = mainn.columns["Q"], mainp.columns["Q"]
    wire((q_n, mid_n), (q_n, frame.BB), (x_q, frame.BB), (x_q, frame.PT), (q_p, frame.PT), (q_p, mid_p))

    # inner nodes of each gate
    for start, end, net, level, start_y, end_y in (
            (f1n.columns["XA"], mainn.columns["XA"], "XA", frame.TB, feedback_n, mid_n),
            (f2n.columns["XB"], rightn.columns["XB"], "XB", frame.TB, f2n.places[-1][2], mid_n),
            (f1p.columns["YA"], mainp.columns["YA"], "YA", frame.PB, feedback_p, mid_p),
            (f2p.columns["YB"], rightp.columns["YB"], "YB", frame.PB, low_p, low_p)):
        wire((start, start_y), (start, level), (end, level), (end, end_y))
        cell.label(net, frame.spot((start + end) / 2, level))

    # A to its feedback gates, and FB, gate B's output, to its own
    x_fb = rightn.columns["FB"]
    for node, x, top_y, feedback_nmos, feedback_pmos, gate_n, gate_p in (
            ("A", mainn.columns["A"], mid_p, f1n, f1p, "N2A", "P2A"),
            ("FB", x_fb, low_p, f2n, f2p, "N2B", "P2B")):
        wire((x, mid_n), (x, top_y))
        cell.label(node, frame.spot(x, PIN_TRACK))
        gate = feedback_nmos.gates[gate_n]
        wire((x, frame.TR), (gate, frame.TR), (gate, frame.TB))
        strip.gate_contact(cell, gate, frame.TOP_BAND, y_n + sizes["n2"] + row.POLY_ENDCAP, LENGTH)
        gate = feedback_pmos.gates[gate_p]
        wire((x, frame.BR), (gate, frame.BR), (gate, frame.PB))
        strip.gate_contact(cell, gate, frame.PMOS_LOW_BAND, y_p - row.POLY_ENDCAP, LENGTH)

    # feedback drains to the rings
    for nmos, pmos, pmos_y in ((f1n, f1p, feedback_p), (f2n, f2p, low_p)):
        x = nmos.columns["VDD"]
        wire((x, feedback_n), (x, frame.RING_TAP_N))
        strip.cut(cell, "hvnsc", x, frame.RING_TAP_N)
        x = pmos.columns["VSS"]
        wire((x, pmos_y), (x, frame.RING_TAP_P))
        strip.cut(cell, "hvpsc", x, frame.RING_TAP_P)

    # supplies to the rails; the D inverter's go to the rings, so WE_N can pass under
    source_n, source_p = rightn.places[0][1], rightp.places[0][1]
    for x, y in ((mainn.columns["VSS"], mid_n), (source_n, mid_n), (enable_n.columns["VSS"], mid_n)):
        wire((x, y), (x, 0.0))
    for x, y in ((mainp.columns["VDD"], mid_p), (source_p, high_p), (enable_p.columns["VDD"], mid_p)):
        wire((x, y), (x, row.HEIGHT))
    x = rightn.places[-1][1]
    wire((x, mid_n), (x, frame.RING_TAP_P))
    strip.cut(cell, "hvpsc", x, frame.RING_TAP_P)
    x = rightp.places[-1][1]
    wire((x, mid_p), (x, frame.RING_TAP_N))
    strip.cut(cell, "hvnsc", x, frame.RING_TAP_N)

    # gate A's inputs on poly bars, reached by B under the NMOS and over the PMOS
    strip.join_gates(cell, [mainn.gates[name] for name in ("NQ", "N0A", "N1A")], LENGTH, y_n, *low)
    strip.gate_contact(cell, mainn.gates["N1A"], frame.LOW_BAND, low[1], LENGTH)
    strip.join_gates(cell, [mainp.gates[name] for name in ("PQ", "P0A", "P1A")], LENGTH, y_p + wp, *high)
    strip.gate_contact(cell, mainp.gates["P1A"], frame.PMOS_TOP_BAND, high[0], LENGTH)

    # gate B's inputs on bars that run under its VSS and VDD drops to a contact beside them
    strip.join_gates(cell, [rightn.gates["N0B"], rightn.gates["N1B"]], LENGTH, y_n, *low)
    cell.paint("poly", rect(pad - frame.CUT / 2 - band, low[0], rightn.gates["N0B"], low[1]))
    strip.cut(cell, "pc", pad, low_cut)
    strip.join_gates(cell, [rightp.gates["P0B"], rightp.gates["P1B"]], LENGTH, y_p + wp, *high)
    cell.paint("poly", rect(pad - frame.CUT / 2 - band, high[0], rightp.gates["P0B"], high[1]))
    strip.cut(cell, "pc", pad, pmos_top_cut)

    # cross the middle: B down the left feedthrough, A down the right one
    wire((mainn.gates["N1A"], frame.BB), (x_b, frame.BB))
    wire((mainp.gates["P1A"], frame.PT), (x_b, frame.PT))
    wire((x_a, frame.BB), (pad, frame.BB))
    wire((x_a, frame.PT), (pad, frame.PT))
    wire((mainp.columns["A"], CROSS_A), (x_a, CROSS_A))
    x_node = rightn.columns["B"]
    wire((x_node, mid_n), (x_node, mid_p))
    cell.label("B", frame.spot(x_node, PIN_TRACK))
    wire((x_node, CROSS_B), (x_b, CROSS_B))
    for x, crossing in ((x_b, CROSS_A), (x_a, CROSS_B)):
        bottom, top = frame.jumper(cell, x, crossing)
        wire((x, frame.BB), (x, bottom))
        wire((x, top), (x, frame.PT))

    # WE_N from the WE inverter to the feedback NMOS under the row and the write PMOS over it
    x_enable = enable_n.columns["WE_N"]
    wire((x_enable, frame.BB), (x_enable, frame.PT))
    cell.label("WE_N", frame.spot(x_enable, PIN_TRACK))
    gate = rightn.gates["NFB"]
    strip.gate_contact(cell, gate, frame.LOW_BAND, y_n, LENGTH)
    wire((gate, frame.BB), (x_enable, frame.BB))
    gate = rightp.gates["PWR"]
    strip.gate_contact(cell, gate, frame.PMOS_TOP_BAND, y_p + wp, LENGTH)
    wire((gate, frame.PT), (x_enable, frame.PT))

    # D_N from the D inverter's shared drains to the write gate
    x_data = rightn.columns["D_N"]
    wire((x_data, mid_n), (x_data, mid_p))
    cell.label("D_N", frame.spot(x_data, PIN_TRACK))

    # D and WE gates, each joined across the middle
    for nmos, pmos, gate_n, gate_p in ((rightn, rightp, "ND", "PD"), (enable_n, enable_p, "NE", "PE")):
        gate = nmos.gates[gate_n]
        strip.gate_contact(cell, gate, frame.TOP_BAND, y_n + wn + row.POLY_ENDCAP, LENGTH)
        strip.gate_contact(cell, gate, frame.PMOS_LOW_BAND, y_p - row.POLY_ENDCAP, LENGTH)
        wire((gate, top_cut), (gate, pmos_low_cut))

    # WE on a poly lane between the rings to the write NMOS and the feedback PMOS
    gate_e = enable_n.gates["NE"]
    gate_wr, gate_fb = rightn.gates["NWR"], rightp.gates["PFB"]
    strip.gate_contact(cell, gate_wr, frame.TOP_BAND, y_n + wn + row.POLY_ENDCAP, LENGTH)
    wire((gate_wr, top_cut), (gate_wr, WE_LANE))
    strip.gate_contact(cell, gate_fb, frame.PMOS_LOW_BAND, y_p - row.POLY_ENDCAP, LENGTH)
    wire((gate_fb, pmos_low_cut), (gate_fb, WE_LANE))
    half = frame.CUT / 2 + band
    cell.paint("poly", rect(gate_fb - half, WE_LANE - half, gate_e + half, WE_LANE + half))
    for x in (gate_fb, gate_wr, gate_e):
        strip.cut(cell, "pc", x, WE_LANE)

    # D pin between the D_N and WE_N wires, WE pin from its gate toward the right side
    low_x, high_x = _d_pin_span(spot)
    track = _two_tracks(low_x, high_x)
    gate = rightn.gates["ND"]
    cell.pin("D", rect(min(track - PAD_SHORT / 2, gate - strip.HALF), PIN_TRACK - PAD_LONG / 2,
                       max(track + row.M2_TRACK_PITCH + PAD_SHORT / 2, gate + strip.HALF),
                       PIN_TRACK + PAD_LONG / 2), "input")
    track = frame.track_after(x_enable + PIN_CLEAR + PAD_SHORT / 2)
    cell.pin("WE", rect(min(track - PAD_SHORT / 2, gate_e - strip.HALF), PIN_TRACK - PAD_LONG / 2,
                        track + row.M2_TRACK_PITCH + PAD_SHORT / 2, PIN_TRACK + PAD_LONG / 2), "input")

    # output pin off the loop, in the PMOS row left of the feedback strip
    track = frame.track_after(row.SIDE_KEEPOUT + PAD_SHORT / 2)
    cell.pin("Q", rect(track - PAD_SHORT / 2, Q_TRACKS[0] - PAD_LONG / 2,
                       max(track + row.M2_TRACK_PITCH + PAD_SHORT / 2, x_q + strip.HALF),
                       Q_TRACKS[1] + PAD_LONG / 2), "output")


def _busy(spot):
    """x spans of the wires inside the p+ ring's bottom side and the n+ ring's top side."""
    mainn, mainp, rightn, rightp = spot["mainn"], spot["mainp"], spot["rightn"], spot["rightp"]
    x_q, x_b, x_a, pad = spot["x_q"], spot["x_b"], spot["x_a"], spot["pad"]
    x_enable = spot["enable_n"].columns["WE_N"]
    low = [(x_q, mainn.columns["Q"]), (mainn.gates["N1A"], x_b), (x_a, pad), (rightn.gates["NFB"], x_enable)]
    high = [(x_q, mainp.columns["Q"]), (mainp.gates["P1A"], x_b), (x_a, pad), (rightp.gates["PWR"], x_enable)]
    return low, high
