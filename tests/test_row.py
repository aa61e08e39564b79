# Row statement and placement check

import re

import pytest

from vigillatch import cells, kit, row
from vigillatch.layout import placement as placement_module
from vigillatch.layout.placement import Placement, Rect, access_points, check, rect

TECH_LEF = kit.path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")


def kit_pitch(layer):
    text = TECH_LEF.read_text()
    block = re.search(rf"LAYER {layer}\b.*?PITCH\s+([\d.]+)", text, re.S)
    return float(block.group(1))


def test_height_is_whole_metal1_pitches():
    assert row.TRACKS * row.TRACK_PITCH == pytest.approx(row.HEIGHT)
    assert row.HEIGHT == pytest.approx(7.56)


def test_pitches_match_the_kit_technology_lef():
    assert row.TRACK_PITCH == pytest.approx(kit_pitch("Metal1"))
    assert row.SITE_WIDTH == pytest.approx(kit_pitch("Metal2"))


def test_row_constants_lie_on_the_grid():
    for value in (row.HEIGHT, row.SITE_WIDTH, row.RAIL_WIDTH, row.NWELL_BOTTOM, row.NWELL_TOP,
                  row.PSD_BAND[0], row.PSD_BAND[1], row.TIE_INSET, row.THICK_OXIDE_OVERHANG):
        assert row.on_grid(value), value
    assert not row.on_grid(0.0025)


def test_wells_leave_room_for_both_devices():
    assert row.NMOS_TOP_MAX < row.NWELL_BOTTOM < row.PMOS_BOTTOM_MIN < row.HEIGHT
    assert row.PSD_BAND[0] >= row.NMOS_TOP_MAX + row.PSD_NFET_GATE_SPACE


def test_node_spacing_is_read_from_the_specification():
    for bit in ("stbit", "welatch", "tistbit"):
        assert row.node_spacing_min(bit) == pytest.approx(2.0)


def test_node_spacing_missing_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\n[[spec]]\nname = "other"\nmin = 1\n')
    with pytest.raises(KeyError):
        row.node_spacing_min("stbit", limits)


def test_node_spacing_garbled_file_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = ")
    with pytest.raises(ValueError):
        row.node_spacing_min("stbit", limits)


def test_tracks_are_listed_inside_a_range():
    assert row.m1_tracks(0.0, 0.84) == [0.0, 0.42, 0.84]
    assert row.m1_tracks(0.005, 0.835) == [0.42]
    assert row.m2_tracks(0.0, 1.44) == [0.24, 0.72, 1.2]
    assert row.m1_tracks(0.84, 1.26) == [0.84, 1.26]
    assert row.m1_tracks(7.56, 7.56) == [7.56]


def test_pad_exactly_on_a_track_fits_and_5nm_short_does_not():
    width, height = row.VIA1_PAD
    fits = Rect(0.24 - width / 2, 2.52 - height / 2, 0.24 + width / 2, 2.52 + height / 2)
    assert access_points(fits) == [(0.24, 2.52)]
    short = Rect(fits.x0 + 0.005, fits.y0, fits.x1, fits.y1)
    assert access_points(short) == []


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_cell_is_clean_against_the_row(name):
    circuit, cell = cells.describe(name)
    print(f"checking {name}")
    assert check(cell) == []
    vss = next(pin for pin in cell.pins if pin.name == "VSS").box
    vdd = next(pin for pin in cell.pins if pin.name == "VDD").box
    assert (vss.x0, vss.x1, (vss.y0 + vss.y1) / 2) == pytest.approx((0, cell.width, 0))
    assert (vdd.x0, vdd.x1, (vdd.y0 + vdd.y1) / 2) == pytest.approx((0, cell.width, row.HEIGHT))


def test_check_finds_a_missing_rail():
    cell = Placement("probe", sites=2)
    cell.draw_rails()
    cell.pins = [pin for pin in cell.pins if pin.name != "VDD"]
    assert any("no VDD rail" in problem for problem in check(cell))


def test_check_finds_a_pin_off_track():
    cell = Placement("probe", sites=3)
    cell.draw_rails()
    cell.pin("A", rect(0.40, 2.31, 0.60, 2.73), "input")
    assert any("pin A" in problem for problem in check(cell))


def test_check_finds_metal_5nm_into_the_side_keepout():
    cell = Placement("probe", sites=3)
    cell.draw_rails()
    cell.paint("metal1", rect(row.SIDE_KEEPOUT, 1.0, 0.5, 1.5))
    assert check(cell) == []
    cell.paint("metal1", rect(row.SIDE_KEEPOUT - 0.005, 2.0, 0.5, 2.5))
    assert any("within" in problem for problem in check(cell))


def test_check_finds_nmos_5nm_into_the_nwell_space():
    cell = Placement("probe", sites=3)
    cell.draw_rails()
    cell.paint("hvndiff", rect(0.2, 1.0, 1.2, row.NMOS_TOP_MAX))
    assert check(cell) == []
    cell.paint("hvndiff", rect(0.2, 1.0, 1.2, row.NMOS_TOP_MAX + 0.005))
    assert any("NW.d1" in problem for problem in check(cell))


def test_check_finds_pmos_5nm_below_the_nwell_enclosure():
    cell = Placement("probe", sites=3)
    cell.draw_rails()
    cell.paint("hvpdiff", rect(0.2, row.PMOS_BOTTOM_MIN, 1.2, 6.0))
    assert check(cell) == []
    cell.paint("hvpdiff", rect(0.2, row.PMOS_BOTTOM_MIN - 0.005, 1.2, 6.0))
    assert any("NW.c1" in problem for problem in check(cell))


def test_rectangles_reject_bad_input():
    with pytest.raises(ValueError):
        Rect(1.0, 0.0, 0.5, 1.0)
    with pytest.raises(ValueError):
        Rect(0.0, 0.0, 0.0025, 1.0)
    cell = Placement("probe", sites=1)
    with pytest.raises(ValueError):
        cell.paint("metal9", rect(0, 0, 1, 1))
    assert placement_module.LAYERS
