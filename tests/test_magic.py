# Magic runs and the build

import pytest

from vigillatch import build, cells
from vigillatch.circuit import Circuit, Port
from vigillatch.layout import magic
from vigillatch.layout.placement import Placement

def test_fill_builds_every_view(tmp_path):
    print("building vl_fill_2 in", tmp_path)
    build.build_cell("vl_fill_2", tmp_path)
    for path in ("cells/vl_fill_2/vl_fill_2.cdl", "cells/vl_fill_2/vl_fill_2.tcl",
                 "mag/vl_fill_2.mag", "gds/vl_fill_2.gds", "lef/vl_fill_2.lef"):
        assert (tmp_path / path).stat().st_size > 0, path
    assert (tmp_path / "lef/vl_fill_2.lef").read_text().startswith("# vl_fill_2: written by Magic")


def test_tcl_error_stops_the_run(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("load broken -silent\nno_such_command 1 2\nquit -noprompt\n")
    with pytest.raises(magic.MagicError):
        magic.run(script, tmp_path, "broken")


def test_script_that_writes_no_gds_stops_the_run(tmp_path):
    script = tmp_path / "silent.tcl"
    script.write_text("load silent -silent\nbox 0 0 10 10\npaint metal1\n"
                      "save mag/silent\nquit -noprompt\n")
    with pytest.raises(magic.MagicError, match="no silent.gds"):
        magic.run(script, tmp_path, "silent")


def test_missing_magic_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.run(tmp_path / "any.tcl", tmp_path, "any")


def test_missing_kit_stops_the_run(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        magic.rcfile()


def broken_cell():
    circuit = Circuit("vl_broken_1", [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"),
                                      Port("A", "input")])
    cell = Placement("vl_broken_1", sites=1)
    cell.draw_rails()
    return circuit, cell


def test_build_fails_when_a_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(cells.CELLS, "vl_broken_1", broken_cell)
    status = build.main(["vl_broken_1", "--build", str(tmp_path), "--jobs", "1"])
    assert status == 1


def test_cell_whose_pins_differ_from_its_ports_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(cells.CELLS, "vl_broken_1", broken_cell)
    with pytest.raises(ValueError, match="not the circuit's ports"):
        build.build_cell("vl_broken_1", tmp_path)


def test_unknown_cell_fails():
    with pytest.raises(KeyError):
        cells.describe("vl_nocell_1")


def test_build_fails_when_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(build.tcl, "write", lambda placement: "no_such_command\nquit -noprompt\n")
    print("building vl_fill_1 with a broken script")
    status = build.main(["vl_fill_1", "--build", str(tmp_path), "--jobs", "1"])
    assert status == 1
    assert not (tmp_path / "gds" / "vl_fill_1.gds").exists()
