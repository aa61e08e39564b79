# Thick-oxide outline step

import klayout.db as kdb
import pytest

from vigillatch import row
from vigillatch.layout import outline


def boxes(path, name, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    region = kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def make_gds(path, name, width):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(kdb.DBox(0, -0.22, width, 0.22))
    cell.shapes(layout.layer(*outline.NWELL)).insert(
        kdb.DBox(0, row.NWELL_BOTTOM, width, row.NWELL_TOP))
    layout.write(str(path))


def test_one_site_cell_gets_oxide_and_nwell_past_both_sides(tmp_path):
    gds = tmp_path / "narrow.gds"
    make_gds(gds, "narrow", 0.48)
    outline.apply(gds, "narrow", 0.48)
    oxide = boxes(gds, "narrow", outline.THICK_GATE_OX)
    nwell = boxes(gds, "narrow", outline.NWELL)
    print(oxide, nwell)
    assert len(oxide) == 1 and len(nwell) == 1
    assert (oxide[0].left, oxide[0].right) == pytest.approx((-0.24, 0.72))
    assert (nwell[0].left, nwell[0].right) == pytest.approx((-0.24, 0.72))
    assert oxide[0].width() >= row.THICK_OXIDE_NARROW


def test_two_site_cell_keeps_its_outline(tmp_path):
    gds = tmp_path / "wide.gds"
    make_gds(gds, "wide", 0.96)
    outline.apply(gds, "wide", 0.96)
    oxide = boxes(gds, "wide", outline.THICK_GATE_OX)
    nwell = boxes(gds, "wide", outline.NWELL)
    assert (oxide[0].left, oxide[0].right) == pytest.approx((0.0, 0.96))
    assert (oxide[0].bottom, oxide[0].top) == pytest.approx(
        (-row.THICK_OXIDE_OVERHANG, row.HEIGHT + row.THICK_OXIDE_OVERHANG))
    assert (nwell[0].left, nwell[0].right) == pytest.approx((0.0, 0.96))


def test_width_just_under_the_oxide_minimum_is_widened():
    oxide, nwell = outline.outline_boxes(row.THICK_OXIDE_NARROW - row.GRID)
    assert oxide[0] == pytest.approx(-row.NARROW_EXTENSION) and nwell is not None
    oxide, nwell = outline.outline_boxes(row.THICK_OXIDE_NARROW)
    assert oxide[0] == pytest.approx(0.0) and nwell is None


def test_psd_band_spans_the_cell(tmp_path):
    gds = tmp_path / "band.gds"
    make_gds(gds, "band", 1.44)
    outline.apply(gds, "band", 1.44, psd_band=True)
    band = boxes(gds, "band", outline.PSD)
    assert len(band) == 1
    assert (band[0].left, band[0].bottom, band[0].right, band[0].top) == pytest.approx(
        (0.0, row.PSD_BAND[0], 1.44, row.PSD_BAND[1]))


def test_zero_width_fails():
    with pytest.raises(ValueError):
        outline.outline_boxes(0.0)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    with pytest.raises(ValueError):
        outline.apply(gds, "garbled", 0.48)


def test_missing_cell_fails(tmp_path):
    gds = tmp_path / "other.gds"
    make_gds(gds, "other", 0.96)
    with pytest.raises(ValueError):
        outline.apply(gds, "absent", 0.96)
