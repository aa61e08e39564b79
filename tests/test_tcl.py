# Magic Tcl writer

import pytest

from vigillatch import cells, row
from vigillatch.layout import tcl
from vigillatch.layout.placement import Placement, rect


def probe():
    cell = Placement("probe", sites=2)
    cell.draw_rails()
    cell.paint("metal1", rect(0.2, 1.0, 0.6, 1.5))
    return cell


def test_lengths_become_internal_units():
    assert tcl.internal(0.005) == 1
    assert tcl.internal(7.56) == 1512
    assert tcl.internal(-0.22) == -44


def test_off_grid_length_fails():
    with pytest.raises(ValueError):
        tcl.internal(0.0025)
    with pytest.raises(ValueError):
        tcl.internal(1.0001)


def test_script_paints_every_shape_in_order():
    cell = probe()
    script = tcl.write(cell)
    print(script)
    paints = [line for line in script.splitlines() if line.startswith("paint ")]
    assert paints == [f"paint {layer}" for layer, _ in cell.shapes]
    assert "box values 40 200 120 300" in script


def test_script_names_its_generator_and_writes_relative_views():
    script = tcl.write(probe())
    lines = script.splitlines()
    assert lines[0].startswith("# probe layout: written by vigillatch.layout.tcl")
    assert "save probe" in lines and "gds write gds/probe.gds" in lines
    assert not any("/work" in line or line.startswith("save /") for line in lines)
    assert lines[-1] == "quit -noprompt"


def test_script_sets_the_outline_and_site():
    script = tcl.write(probe())
    assert 'property FIXED_BBOX "0 0 192 1512"' in script
    assert f"property LEFsite {row.SITE_NAME}" in script


def test_ports_are_numbered_in_pin_order():
    cell = probe()
    script = tcl.write(cell)
    labels = [line.split()[1] for line in script.splitlines() if line.startswith("label ")]
    numbers = [int(line.split()[2]) for line in script.splitlines() if line.startswith("port make")]
    assert labels == [pin.name for pin in cell.pins]
    assert numbers == list(range(1, len(cell.pins) + 1))
    assert script.count("port shape abutment") == 2


def test_empty_placement_fails():
    with pytest.raises(ValueError):
        tcl.write(Placement("empty", sites=1))


def test_inverter_script_is_stable():
    first = tcl.write(cells.describe("vl_inv_1")[1])
    second = tcl.write(cells.describe("vl_inv_1")[1])
    assert first == second
