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


MAGIC_LEF = """VERSION 5.7 ;
  NOWIREEXTENSIONATPIN ON ;
  DIVIDERCHAR "/" ;
MACRO probe
  CLASS CORE ;
  SIZE 1.440 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.495 1.600 0.945 4.500 ;
      LAYER Metal1 ;
        RECT 0.100 2.310 0.820 2.730 ;
    END
  END A
  OBS
      LAYER GatPoly ;
        RECT 0.495 0.420 0.945 0.600 ;
  END
  OBS
      LAYER GatPoly ;
        RECT 0.495 0.420 0.945 0.600 ;
      LAYER Metal1 ;
        RECT 1.000 1.000 1.200 1.200 ;
  END
END probe
END LIBRARY
"""


def test_abstract_keeps_metal_only_and_drops_the_obsolete_statement():
    text = lef.abstract(MAGIC_LEF, "probe")
    print(text)
    assert "NOWIREEXTENSIONATPIN" not in text
    assert "GatPoly" not in text
    assert text.count("LAYER Metal1 ;") == 2
    assert "RECT 0.100 2.310 0.820 2.730 ;" in text
    assert "RECT 1.000 1.000 1.200 1.200 ;" in text
    assert text.count("OBS") == 1
    assert text.rstrip().endswith("END LIBRARY")


def test_abstract_refuses_a_port_with_no_metal():
    text = MAGIC_LEF.replace("      LAYER Metal1 ;\n        RECT 0.100 2.310 0.820 2.730 ;\n", "")
    with pytest.raises(ValueError, match="port has no shape"):
        lef.abstract(text, "probe")


def test_abstract_refuses_an_open_port_and_a_stray_line():
    with pytest.raises(ValueError, match="not closed"):
        lef.abstract(MAGIC_LEF.split("  END A")[0].rsplit("    END", 1)[0], "probe")
    with pytest.raises(ValueError, match="unexpected line"):
        lef.abstract(MAGIC_LEF.replace("        RECT 0.100 2.310", "        POLYGON 0.100 2.310"), "probe")
