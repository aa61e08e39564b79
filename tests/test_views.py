# CDL and LEF views

import pytest

from vigillatch import cells, row
from vigillatch.circuit import Mos
from vigillatch.layout import lef


def test_inverter_cdl():
    circuit, _ = cells.describe("vl_inv_1")
    text = circuit.cdl()
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("* vl_inv_1: written by vigillatch.circuit")
    assert lines[1] == ".SUBCKT vl_inv_1 A Y VDD VSS"
    assert "MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1" in lines
    assert "MP0 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1" in lines
    assert lines[-1] == ".ENDS"


def test_thin_oxide_device_is_refused():
    with pytest.raises(ValueError):
        Mos("MN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", 1.0, 0.13)


def test_device_without_size_is_refused():
    with pytest.raises(ValueError):
        Mos("MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", 0.0, 0.45)


def test_empty_cells_keep_only_their_rails():
    for name in ("vl_tap_1", "vl_fill_1", "vl_fill_2"):
        circuit, _ = cells.describe(name)
        assert circuit.devices == []
        assert [port.name for port in circuit.ports] == ["VDD", "VSS"]


def test_site_lef_states_the_row():
    text = lef.site()
    assert text.startswith("# HvCoreSite: written by vigillatch.layout.lef")
    assert f"SIZE {row.SITE_WIDTH:.3f} BY {row.HEIGHT:.3f} ;" in text
    assert "SYMMETRY Y ;" in text


def test_stamp_adds_the_generator_line(tmp_path):
    path = tmp_path / "probe.lef"
    path.write_text("VERSION 5.7 ;\nMACRO probe\nEND probe\n")
    lef.stamp(path, "probe")
    assert path.read_text().splitlines()[0] == "# probe: written by Magic lef write from cells/probe/probe.tcl"


def test_stamp_refuses_a_lef_without_its_macro(tmp_path):
    path = tmp_path / "probe.lef"
    path.write_text("VERSION 5.7 ;\nMACRO other\nEND other\n")
    with pytest.raises(ValueError):
        lef.stamp(path, "probe")
