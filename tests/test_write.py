# Write bench

import pathlib

import pytest

from cases import write_cases as cases
from vigillatch import cells, ngspice
from vigillatch.benches import bench, write
from vigillatch.cells import welatch_1
from vigillatch.characterise import corners

STBIT = cells.WRITE_PORTS["vl_stbit_1"]
WELATCH = cells.WRITE_PORTS["vl_welatch_1"]
VDD = cases.VDD
PORTS = ["WL", "BL", "BL_N", "Q", "VDD", "VSS"]


def rows_of(tmp_path, text):
    path = tmp_path / "write.txt"
    path.write_text(text)
    return write.read_table(path)


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """main() of the bench in a signoff-like run whose ngspice writes the given table."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vl_stbit_1 WL BL BL_N Q VDD VSS\nX0 Q b VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                       ".ends\n.subckt vl_welatch_1 D WE Q VDD VSS\nX0 Q b VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* ss\n.lib {corners.models_folder() / 'cornerMOShv.lib'} mos_ss\n.temp 125\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_VDD", VDD)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.chdir(tmp_path)

    def run(cell, text):
        def fake_run(deck, folder, **options):
            folder = pathlib.Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(deck)
            if text is not None:
                (folder / "write.txt").write_text(text)
            return "log"

        monkeypatch.setattr(ngspice, "run", fake_run)
        return write.main([cell])
    return run


# figures

@pytest.mark.parametrize("cell, bit", [("vl_stbit_1", STBIT), ("vl_welatch_1", WELATCH)])
def test_figures_read_from_the_data(signoff_run, capsys, cell, bit):
    assert signoff_run(cell, cases.table(bit, (0.2e-9, 0.15e-9))) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert float(printed["time_ns"]) == pytest.approx(0.2, abs=1e-3)
    assert float(printed["write1_ns"]) == pytest.approx(0.2, abs=1e-3)
    assert float(printed["write0_ns"]) == pytest.approx(0.15, abs=1e-3)


@pytest.mark.parametrize("crossings, worse", [((0.3e-9, 0.2e-9), 0.3), ((0.2e-9, 0.35e-9), 0.35)])
def test_worse_write_in_either_order(signoff_run, capsys, crossings, worse):
    assert signoff_run("vl_stbit_1", cases.table(STBIT, crossings)) == 0
    first = capsys.readouterr().out.splitlines()[0]
    print(first)
    name, value = first.split(" = ")
    assert name == "time_ns" and float(value) == pytest.approx(worse, abs=1e-3)


def test_stbit_crossing_is_where_a_meets_b(tmp_path):
    rows = rows_of(tmp_path, cases.table(STBIT, (0.25e-9, 0.1e-9)))
    times = write.write_times(rows, STBIT, VDD)
    print(times)
    assert times[1] == pytest.approx(0.25e-9, abs=1e-12)
    assert times[0] == pytest.approx(0.1e-9, abs=1e-12)


@pytest.mark.parametrize("reach, passes", [(0.26, True), (0.24, False)])
def test_welatch_needs_a_quarter_of_the_supply(tmp_path, reach, passes):
    # a ramp that stops just past or just short of a quarter of the swing, and the bit
    # then settles to the new value from the end of the pulse
    text = cases.table(WELATCH, (0.2e-9, 0.2e-9), reach=reach, after=1.0)
    rows = rows_of(tmp_path, text)
    if passes:
        print(write.write_times(rows, WELATCH, VDD))
        return
    with pytest.raises(write.WriteError, match="does not hold itself inside"):
        write.write_times(rows, WELATCH, VDD)


# writes that fail

def test_write_that_never_completes_fails(signoff_run, capsys):
    assert signoff_run("vl_stbit_1", cases.table(STBIT, (0.2e-9, None))) == 1
    error = capsys.readouterr().err
    print(error)
    assert "write of 0 over 1" in error and "inside the 5 ns pulse" in error


@pytest.mark.parametrize("crossing, passes", [(4.98e-9, True), (5.02e-9, False)])
def test_crossing_just_inside_and_past_the_pulse(tmp_path, crossing, passes):
    rows = rows_of(tmp_path, cases.table(STBIT, (crossing, 0.1e-9)))
    if passes:
        assert write.write_times(rows, STBIT, VDD)[1] == pytest.approx(crossing, abs=1e-12)
        return
    with pytest.raises(write.WriteError, match="inside the 5 ns pulse"):
        write.write_times(rows, STBIT, VDD)


def test_value_lost_after_the_pulse_fails(tmp_path):
    rows = rows_of(tmp_path, cases.table(STBIT, (0.2e-9, 0.2e-9), lost=(0,)))
    with pytest.raises(write.WriteError, match="does not hold 1 10 ns after the pulse"):
        write.write_times(rows, STBIT, VDD)


@pytest.mark.parametrize("after, passes", [(0.905, True), (0.895, False)])
def test_check_levels_just_past_each_bound(tmp_path, after, passes):
    rows = rows_of(tmp_path, cases.table(STBIT, (0.2e-9, 0.2e-9), after=after))
    if passes:
        write.write_times(rows, STBIT, VDD)
        return
    with pytest.raises(write.WriteError, match="10 ns after the pulse"):
        write.write_times(rows, STBIT, VDD)


def test_bit_that_starts_in_the_new_value_fails(tmp_path):
    text = cases.table(STBIT, (0.2e-9, 0.2e-9))
    # swap A and B, so that the bit holds 1 before the first write
    swapped = []
    for line in text.splitlines():
        time, enable, a, b, q = line.split()
        swapped.append(" ".join((time, enable, b, a, b)))
    rows = rows_of(tmp_path, "\n".join(swapped) + "\n")
    with pytest.raises(write.WriteError, match="does not hold 0 when the pulse begins"):
        write.write_times(rows, STBIT, VDD)


# garbled or missing data

@pytest.mark.parametrize("text, words", [
    ("0 0 0 3.3 0\n1e-12 0 0 3.3 0\ngarbled\n", "unreadable line"),
    ("0 0 0 3.3 0\n1e-12 0 0 3.3\n2e-12 0 0 3.3 0\n", "five finite columns"),
    ("0 0 0 3.3 0\n1e-12 0 nan 3.3 0\n2e-12 0 0 3.3 0\n", "five finite columns"),
    ("0 0 0 3.3 0\n1e-12 0 0 3.3 0\n1e-12 0 0 3.3 0\n", "time does not increase"),
    ("0 0 0 3.3 0\n", "1 rows"),
])
def test_garbled_data_fails(tmp_path, text, words):
    with pytest.raises(write.WriteError, match=words):
        rows_of(tmp_path, text)


def test_data_that_end_early_fail(tmp_path):
    text = cases.table(STBIT, (0.2e-9, 0.2e-9))
    rows = rows_of(tmp_path, "\n".join(text.splitlines()[:8000]) + "\n")
    with pytest.raises(write.WriteError, match="the data run from"):
        write.write_times(rows, STBIT, VDD)


def test_missing_data_fail(signoff_run, capsys):
    assert signoff_run("vl_stbit_1", None) == 1
    error = capsys.readouterr().err
    print(error)
    assert "ngspice wrote no data" in error


# context

def test_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert write.main(["vl_stbit_1"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "not run by signoff" in error


def test_one_missing_variable_is_named(signoff_run, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD")
    assert signoff_run("vl_stbit_1", cases.table(STBIT, (0.2e-9, 0.2e-9))) == 1
    assert "SIGNOFF_VDD unset" in capsys.readouterr().err


def test_cards_without_mismatch_terms_fail(signoff_run, monkeypatch, tmp_path, capsys):
    # a sampled run whose header loads the nominal section, checked by ngspice itself
    header = pathlib.Path("header.spice")
    header.write_text(header.read_text() + ".option seed=5\n")
    monkeypatch.setenv("SIGNOFF_SEED", "5")
    assert write.main(["vl_stbit_1"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "carry no mismatch terms" in error
    assert not (tmp_path / "run" / "write").exists()


# deck

def test_pin_without_a_source_fails():
    with pytest.raises(write.WriteError, match="EXTRA"):
        write.deck("cards.spice", "cells.spice", PORTS + ["EXTRA"], "vl_stbit_1", STBIT, VDD)


def test_pulses_and_data_of_the_deck():
    times = write.schedule()
    enable = write.enable_points(times, VDD)
    first = times[0]
    width = (first["end"] + write.EDGE / 2) - (first["edge"] + write.EDGE / 2)
    assert width == pytest.approx(write.PULSE)
    assert [point for point in enable if point[1] == VDD][0][0] == pytest.approx(first["edge"] + write.EDGE)

    # BL carries 1 in the first pulse and 0 from the end of it to the end of the second
    bit_line = write.data_points(1, times, write.WRITES, VDD)
    level = cases.interpolate(bit_line, first["edge"] + write.EDGE)
    turned = [cases.interpolate(bit_line, when) for when in (first["check"], times[1]["end"])]
    print(bit_line)
    assert level == VDD and turned == [0.0, 0.0]
    assert cases.interpolate(bit_line, first["end"] + write.EDGE) == VDD

    deck = write.deck("cards.spice", "cells.spice", PORTS, "vl_stbit_1", STBIT, VDD)
    print(deck)
    assert "xbit enable data_bl data_bl_n out vdd vss vl_stbit_1" in deck
    assert ".ic v(xbit.a)=0 v(xbit.b)=3.3" in deck


def test_welatch_schematic_calls_the_kit_subcircuits():
    text = welatch_1.circuit().netlist()
    print(text.splitlines()[:4])
    ports, body = bench.subcircuit(text, "vl_welatch_1")
    assert ports == ["D", "WE", "Q", "VDD", "VSS"]
    devices = [line for line in body.splitlines() if line.startswith("X")]
    assert len(devices) == 22 and not any(line.startswith("M") for line in body.splitlines())
    assert text.startswith("* vl_welatch_1: schematic written by vigillatch.circuit")
