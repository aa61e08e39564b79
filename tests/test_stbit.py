# Classical Schmitt-trigger bit

import pytest

from vigillatch import build, cells, guard, row
from vigillatch.cells import stbit_1
from vigillatch.layout.placement import access_points


def test_ports_and_devices():
    circuit, _ = cells.describe("vl_stbit_1")
    print(circuit.cdl())
    assert [port.name for port in circuit.ports] == ["WL", "BL", "BL_N", "Q", "VDD", "VSS"]
    names = {device.name for device in circuit.devices}
    for side in "AB":
        assert {f"MP0{side}", f"MP1{side}", f"MN1{side}", f"MN0{side}", f"MN2{side}", f"MP2{side}"} <= names
    assert {"MNWA", "MNWB", "MNQ", "MPQ"} <= names


def test_every_storage_node_is_labelled():
    _, placement = cells.describe("vl_stbit_1")
    labelled = {name for name, _ in placement.labels}
    for half in stbit_1.HALVES:
        assert set(half) <= labelled


def test_wider_device_than_the_frame_is_refused():
    sizes = dict(stbit_1.SIZES, n0=row.STORE_WN_MAX + 0.01)
    with pytest.raises(ValueError):
        stbit_1.describe(sizes)


def test_spacing_matches_the_placed_gates(tmp_path):
    print("building vl_stbit_1")
    build.build_cell("vl_stbit_1", tmp_path)
    bit, halves = cells.BITS["vl_stbit_1"]
    result = guard.check_cell(tmp_path / "gds" / "vl_stbit_1.gds", "vl_stbit_1", halves,
                              row.node_spacing_min(bit))
    print(result["messages"])

    # A ends at the access gate NA and B starts after NB, with the bit lines between
    spot = stbit_1.positions()
    placed = spot["rightn"].gates["NB"] - spot["mainn"].gates["NA"] + stbit_1.LENGTH
    print(f"checker {result['spacing']['um']} um, placed {placed:.3f} um")
    assert result["spacing"]["um"] == pytest.approx(placed, abs=0.001)
    assert sorted(result["spacing"]["labels"]) == ["A", "B"]


def test_unequal_widths_in_one_strip_are_refused():
    sizes = dict(stbit_1.SIZES, n1=stbit_1.SIZES["n0"] - 0.1)
    with pytest.raises(ValueError, match="main NMOS strip"):
        stbit_1.describe(sizes)


def test_pins_hold_a_via_pad_on_a_track():
    _, placement = cells.describe("vl_stbit_1")
    for pin in placement.pins:
        if pin.use == "signal":
            points = access_points(pin.box)
            print(pin.name, points)
            assert points
