# Write-enabled Schmitt-trigger bit

import pytest

from vigillatch import build, cells, guard, row
from vigillatch.cells import stbit_1, welatch_1
from vigillatch.layout import frame, strip
from vigillatch.layout.placement import Placement, access_points

LABELS = {"A", "B", "XA", "XB", "YA", "YB", "FB", "WE_N", "D_N"}


def test_ports_and_devices():
    circuit, _ = cells.describe("vl_welatch_1")
    print(circuit.cdl())
    assert [port.name for port in circuit.ports] == ["D", "WE", "Q", "VDD", "VSS"]
    names = {device.name for device in circuit.devices}
    for side in "AB":
        assert {f"MP0{side}", f"MP1{side}", f"MN1{side}", f"MN0{side}", f"MN2{side}", f"MP2{side}"} <= names
    assert {"MNFB", "MPFB", "MNWR", "MPWR", "MND", "MPD", "MNE", "MPE", "MNQ", "MPQ"} <= names
    assert len(circuit.devices) == 22


def test_every_storage_node_and_inner_input_is_labelled():
    _, placement = cells.describe("vl_welatch_1")
    labelled = {name for name, _ in placement.labels}
    print(sorted(labelled))
    assert labelled == LABELS
    for half in welatch_1.HALVES:
        assert set(half) <= labelled


def test_registered_as_a_latch_bit():
    assert cells.BITS["vl_welatch_1"] == ("welatch", welatch_1.HALVES)
    latch = cells.logic("vl_welatch_1").latch
    assert (latch.enable, latch.data, latch.output, latch.nodes) == ("WE", "D", "Q", ("A", "B"))
    assert latch.complement == ""


@pytest.mark.parametrize("key, limit", [("n0", row.STORE_WN_MAX), ("gate_p", row.STORE_WP_MAX)])
def test_wider_device_than_the_frame_is_refused(key, limit):
    sizes = dict(welatch_1.SIZES, **{key: limit + 0.005})
    with pytest.raises(ValueError, match="guarded frame"):
        welatch_1.describe(sizes)


@pytest.mark.parametrize("key, name", [("gate_n", "gate B NMOS"), ("out_p", "gate A PMOS")])
def test_unequal_widths_in_one_strip_are_refused(key, name):
    sizes = dict(welatch_1.SIZES, **{key: welatch_1.SIZES[key] - 0.1})
    with pytest.raises(ValueError, match=name):
        welatch_1.describe(sizes)


def test_spacing_and_rings_match_the_placed_strips(tmp_path):
    print("building vl_welatch_1")
    build.build_cell("vl_welatch_1", tmp_path)
    bit, halves = cells.BITS["vl_welatch_1"]
    result = guard.check_cell(tmp_path / "gds" / "vl_welatch_1.gds", "vl_welatch_1", halves,
                              row.node_spacing_min(bit))
    print(result["messages"])
    assert result["verdict"] == "pass"

    # A ends at gate A's drains, and XB starts after the gate of gate B's feedback NMOS
    spot = welatch_1.positions()
    placed = spot["f2n"].gates["N2B"] + welatch_1.LENGTH / 2 - spot["mainn"].activ.x1
    print(f"checker {result['spacing']['um']} um, placed {placed:.3f} um")
    assert result["spacing"]["um"] == pytest.approx(placed, abs=0.001)
    assert result["spacing"]["um"] >= welatch_1.SPACING - 0.001
    assert sorted(result["spacing"]["labels"]) == ["A", "XB"]


def test_signal_pins_hold_pads_on_two_tracks():
    _, placement = cells.describe("vl_welatch_1")
    tracks = {}
    for pin in placement.pins:
        if pin.use == "signal":
            points = access_points(pin.box)
            print(pin.name, points)
            tracks[pin.name] = {x for x, _ in points}
            assert len(tracks[pin.name]) >= 2
    assert set(tracks) == {"D", "WE", "Q"}
    assert not (tracks["D"] & tracks["WE"] or tracks["D"] & tracks["Q"] or tracks["WE"] & tracks["Q"])


def test_no_metal2_inside_the_cell():
    _, placement = cells.describe("vl_welatch_1")
    assert not [box for layer, box in placement.shapes if layer in ("metal2", "via1")]


def test_two_tracks_fit_exactly_and_not_5nm_short():
    half = welatch_1.PAD_SHORT / 2
    low, high = 0.24 - half, 0.72 + half
    assert welatch_1._two_tracks(low, high) == 0.24
    assert welatch_1._two_tracks(low + 0.005, high) is None
    assert welatch_1._two_tracks(low, high - 0.005) is None


def test_partly_contacted_column_must_hold_a_cut():
    cell = Placement("probe", sites=10)
    y0, width = row.STORE_PMOS_Y, 1.99
    shortest = row.CONTACT + 2 * row.CONTACT_IN_ACTIV
    drawn = strip.strip(cell, "pmos", 0.5, y0, width,
                        [("S", None, (y0, y0 + shortest)), ("G",), ("D", None)], welatch_1.LENGTH)
    assert drawn.places[0][2] == pytest.approx(y0 + shortest / 2)
    for span in ((y0, y0 + shortest - 0.005), (y0 - 0.005, y0 + 0.5), (y0 + width - 0.5, y0 + width + 0.005)):
        with pytest.raises(ValueError, match="one cut"):
            strip.strip(cell, "pmos", 0.5, y0, width, [("S", None, span), ("G",), ("D", None)], welatch_1.LENGTH)


def test_rings_keep_the_side_inset_on_both_sides():
    _, placement = cells.describe("vl_welatch_1")
    rings = [box for layer, box in placement.shapes if layer in ("hvpsd", "hvnsd")]
    left = min(box.x0 for box in rings)
    right = placement.width - max(box.x1 for box in rings)
    print(f"ring Activ {left:.3f} um from the left side and {right:.3f} um from the right")
    assert min(left, right) >= row.RING_SIDE_INSET - 1e-9
    assert row.RING_SIDE_INSET == row.TIE_INSET


@pytest.mark.parametrize("cell, draw, sizes", [
    ("vl_stbit_1", stbit_1.describe, stbit_1.SIZES),
    ("vl_welatch_1", welatch_1.describe, welatch_1.SIZES),
])
def test_a_width_just_past_the_frame_is_refused(cell, draw, sizes):
    wide = dict(sizes, n2=round(row.STORE_WN_MAX + 0.005, 3))
    with pytest.raises(ValueError, match=f"{cell}: n2 = .* does not fit the guarded frame"):
        draw(wide)
    wide = dict(sizes, p2=round(row.STORE_WP_MAX + 0.005, 3))
    with pytest.raises(ValueError, match=f"{cell}: p2 = .* does not fit the guarded frame"):
        draw(wide)


@pytest.mark.parametrize("cell, draw, sizes, key", [
    ("vl_stbit_1", stbit_1.describe, stbit_1.SIZES, "out_n"),
    ("vl_welatch_1", welatch_1.describe, welatch_1.SIZES, "in_p"),
])
def test_unequal_widths_on_a_shared_strip_are_refused(cell, draw, sizes, key):
    narrow = dict(sizes, **{key: round(sizes[key] - 0.1, 3)})
    with pytest.raises(ValueError, match=f"{cell}: the .* strip needs .*{key}.* equal"):
        draw(narrow)


def test_widths_at_the_frame_limit_are_taken():
    frame.check_sizes("vl_welatch_1", dict(welatch_1.SIZES, n2=row.STORE_WN_MAX, p2=row.STORE_WP_MAX),
                      ("n2",), ("p2",), {})
