# Characteriser measurements, decks and Liberty

import pathlib
import shutil
import subprocess
import tomllib

import numpy
import pytest
from liberty.parser import parse_liberty

from vigillatch import cells, ngspice, verilog
from vigillatch.circuit import Circuit, Port
from vigillatch.logic import Arc, Logic
from vigillatch.characterise import corners, liberty, run, tables, waveform
from vigillatch.characterise.corners import Corner
from vigillatch.characterise.waveform import Edge, EdgeError

VDD = 3.3
TT = Corner("tt", "tt", VDD, 25.0)


def ramp(time, start, length, low, high):
    """Straight ramp from low to high that begins at start."""
    share = numpy.clip((time - start) / length, 0.0, 1.0)
    return low + (high - low) * share


# threshold crossings

def test_rising_crossing_is_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    voltage = numpy.array([0.0, 1.0, 3.0, 3.3])
    assert waveform.crossing(time, voltage, 2.0, rising=True) == pytest.approx(1.5)


def test_falling_crossing_is_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    voltage = numpy.array([3.3, 3.0, 1.0, 0.0])
    assert waveform.crossing(time, voltage, 2.0, rising=False) == pytest.approx(1.5)


def test_swapped_sense_finds_no_crossing():
    time = numpy.linspace(0, 1, 11)
    with pytest.raises(EdgeError, match="no falling crossing"):
        waveform.crossing(time, time * VDD, VDD / 2, rising=False)
    with pytest.raises(EdgeError, match="no rising crossing"):
        waveform.crossing(time, VDD - time * VDD, VDD / 2, rising=True)


def test_crossing_after_a_time_skips_earlier_ones():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = numpy.array([0.0, 2.0, 0.0, 2.0, 2.0])
    assert waveform.crossing(time, voltage, 1.0, rising=True, after=1.0) == pytest.approx(2.5)


# whole edges

def synthetic_edge(output_rises, input_rises=None, charge=2e-15):
    """An input ramp of 100 ps from 10 ps and an output ramp of 200 ps from 60 ps."""
    input_rises = (not output_rises) if input_rises is None else input_rises
    time = numpy.linspace(0, 1e-9, 20001)
    source = ramp(time, 10e-12, 100e-12, *((0, VDD) if input_rises else (VDD, 0)))
    output = ramp(time, 60e-12, 200e-12, *((0, VDD) if output_rises else (VDD, 0)))
    # one square pulse of supply current, 1 mA for 20 ps, and the input charge in 100 ps
    supply = numpy.where((time > 100e-12) & (time < 120e-12), -1e-3, 0.0)
    sign = 1 if input_rises else -1
    current = numpy.where((time > 10e-12) & (time < 110e-12), -sign * charge / 100e-12, 0.0)
    return time, source, output, supply, current


@pytest.mark.parametrize("output_rises", [True, False])
def test_edge_delay_slew_charge_and_energy(output_rises):
    time, source, output, supply, current = synthetic_edge(output_rises)
    edge = waveform.measure(time, source, output, supply, current, VDD,
                            not output_rises, output_rises)
    print(edge)
    # input 50% at 60 ps, output 50% at 160 ps, output 20% to 80% is 0.6 of 200 ps
    assert edge.delay == pytest.approx(100e-12, rel=1e-3)
    assert edge.slew == pytest.approx(120e-12, rel=1e-3)
    assert abs(edge.input_charge) == pytest.approx(2e-15, rel=1e-2)
    assert edge.supply_energy == pytest.approx(VDD * 1e-3 * 20e-12, rel=1e-2)


def test_edge_with_swapped_output_sense_fails():
    time, source, output, supply, current = synthetic_edge(output_rises=True)
    with pytest.raises(EdgeError):
        waveform.measure(time, source, output, supply, current, VDD, True, False)


def test_edge_whose_output_never_settles_fails():
    time, source, output, supply, current = synthetic_edge(output_rises=True)
    output = numpy.minimum(output, 0.9 * VDD)
    with pytest.raises(EdgeError, match="not settled"):
        waveform.measure(time, source, output, supply, current, VDD, False, True)


@pytest.mark.parametrize("short, settles", [(0.019, True), (0.021, False)])
def test_settling_limit(short, settles):
    time, source, output, supply, current = synthetic_edge(output_rises=True)
    output = numpy.minimum(output, (1 - short) * VDD)
    if settles:
        waveform.measure(time, source, output, supply, current, VDD, False, True)
    else:
        with pytest.raises(EdgeError, match="not settled"):
            waveform.measure(time, source, output, supply, current, VDD, False, True)


def test_input_charge_of_the_wrong_sign_fails():
    time, source, output, supply, current = synthetic_edge(output_rises=False)
    with pytest.raises(EdgeError, match="wrong sign"):
        waveform.measure(time, source, output, supply, -current, VDD, True, False)


# table indices

def test_increasing_index_is_kept():
    assert tables.check_index([0.1, 0.2, 0.4], "slews") == (0.1, 0.2, 0.4)


@pytest.mark.parametrize("values", [[0.1, 0.4, 0.2], [0.1, 0.1, 0.2], [0.2, 0.1], [0.0, 0.1], [0.1]])
def test_index_that_is_not_increasing_fails(values):
    with pytest.raises(ValueError):
        tables.check_index(values, "slews")


def test_library_grids_are_increasing():
    tables.check_index(tables.SLEWS, "slews")
    for drive in (1, 2, 4):
        assert tables.loads(drive)[-1] == pytest.approx(tables.LOADS[-1] * drive)


# ngspice logs and data

def test_clean_log_passes():
    ngspice.check_log("Circuit: * probe\nNo. of Data Rows : 2129\nngspice-45 done\n", "probe")


@pytest.mark.parametrize("line", [
    "Error: measure  tdelay  (TRIG) : out of interval",
    "meas tran tdelay trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21: trouble with node \"y\"",
    "Error: no such vector v(z)",
    "Warning from checkvalid: vector nowhere is not available or has zero length.",
    "Warning : Nodeset on non-existent node - xdut.fb, ignored",
])
def test_log_with_a_fault_fails(line):
    with pytest.raises(ngspice.SpiceError):
        ngspice.check_log(f"Circuit: * probe\n{line}\nngspice-45 done\n", "probe")


def test_printed_values_are_read():
    values = ngspice.printed("leak_0 = 3.931500e-13\nleak_1 = 7.1e-13\n", ["leak_0", "leak_1"], "probe")
    assert values == {"leak_0": pytest.approx(3.9315e-13), "leak_1": pytest.approx(7.1e-13)}


def test_garbled_printed_value_fails():
    with pytest.raises(ngspice.SpiceError, match="unreadable"):
        ngspice.printed("leak_0 = 3.93x5e-13\n", ["leak_0"], "probe")


def test_missing_printed_value_fails():
    with pytest.raises(ngspice.SpiceError, match="nothing printed for leak_1"):
        ngspice.printed("leak_0 = 3.9e-13\n", ["leak_0", "leak_1"], "probe")


def test_waveform_is_read(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("0 0 3.3\n1e-12 0.1 3.2\n2e-12 0.2 3.1\n")
    assert ngspice.waveform(path, 2).shape == (3, 3)


@pytest.mark.parametrize("text", [
    "0 0 3.3\n1e-12 0.1 3.2\n2e-12 0.2\n",          # a short row
    "0 0 3.3\n1e-12 0.1 3.2\n2e-12 0.2 3.1x\n",     # a garbled number
    "0 0 3.3\n1e-12 nan 3.2\n2e-12 0.2 3.1\n",      # not a number
    "0 0 3.3\n2e-12 0.1 3.2\n1e-12 0.2 3.1\n",      # time going back
    "0 0 3.3\n",                                    # truncated
    "",
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SpiceError):
        ngspice.waveform(path, 2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="no data"):
        ngspice.waveform(tmp_path / "absent.txt", 2)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SpiceError, match="not on PATH"):
        ngspice.run("* empty\n.end\n", tmp_path / "run")


def test_failing_deck_stops_with_its_folder(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\nquit\n.endc\n.end\n"
    with pytest.raises(ngspice.SpiceError, match="run"):
        ngspice.run(deck, tmp_path / "run")


# corners

def test_corners_of_the_specification():
    names = [corner.name for corner in corners.read()]
    print(names)
    assert names == ["tt", "ss", "ff"]


def test_corner_without_vdd_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(ValueError, match="vdd"):
        corners.read(path)


def test_corner_of_an_unknown_process_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 3.3\ntemp = 25\n')
    with pytest.raises(ValueError, match="unknown process"):
        corners.read(path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(ValueError, match="no corner"):
        corners.read(path)


@pytest.mark.parametrize("corner, expected", [
    (Corner("tt", "tt", 3.3, 25), "vigillatch_tt_3p30V_25C"),
    (Corner("ss", "ss", 3.0, 125), "vigillatch_ss_3p00V_125C"),
    (Corner("ff", "ff", 3.6, -40), "vigillatch_ff_3p60V_m40C"),
    (Corner("cold", "tt", 1.08, 0), "vigillatch_tt_1p08V_0C"),
    (Corner("odd", "sf", 3.3, -12.5), "vigillatch_sf_3p30V_m12p5C")])
def test_liberty_name_gives_process_voltage_and_temperature(corner, expected):
    assert corners.liberty_name(corner) == expected


def test_signoff_reads_each_corner_from_its_derived_file():
    root = pathlib.Path(__file__).resolve().parent.parent
    with open(root / "signoff" / "vigillatch.toml", "rb") as handle:
        stated = {entry["name"]: entry["lib"] for entry in tomllib.load(handle)["corner"]}
    derived = {corner.name: [f"build/lib/{corners.liberty_name(corner)}.lib"] for corner in corners.read()}
    print(stated)
    assert stated == derived


def test_liberty_of_an_earlier_name_is_removed(tmp_path):
    for name in ("vigillatch_tt.lib", "vigillatch_tt_3p30V_25C.lib", "vigillatch_ss_3p00V_125C.lib"):
        (tmp_path / name).write_text("library (x) {}\n")
    (tmp_path / "notes.txt").write_text("kept\n")
    run.remove_stale(tmp_path, [TT])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["notes.txt", "vigillatch_tt_3p30V_25C.lib"]


def test_liberty_path_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="no corner nokit"):
        corners.liberty_path(tmp_path, "nokit")


# decks

def test_arc_deck_sweeps_every_point_in_one_run():
    circuit, _ = cells.describe("vl_inv_1")
    arc = cells.logic("vl_inv_1").arcs[0]
    points = [(i, j) for i in range(7) for j in range(7)]
    deck = tables.arc_deck(circuit, "netlist.spice", TT, arc, True, 1, points)
    assert deck.count("reset") == 49
    assert deck.count("wrdata") == 49
    assert "mos_tt" in deck and ".temp 25" in deck
    assert "vA A 0 pwl(0 0 {start} 0 {start+slew/0.6} 3.3)" in deck


def test_falling_input_starts_high():
    circuit, _ = cells.describe("vl_inv_1")
    arc = cells.logic("vl_inv_1").arcs[0]
    deck = tables.arc_deck(circuit, "netlist.spice", TT, arc, False, 1, [(0, 0)])
    assert "vA A 0 pwl(0 3.3 {start} 3.3 {start+slew/0.6} 0)" in deck


# transient windows

@pytest.mark.parametrize("slew, load, drive, expected", [
    (0.02, 0.001, 1, 2.5e-12),      # fast ramp, light load: the floor
    (0.066, 0.001, 1, 2.75e-12),    # a ramp just past the floor
    (0.02, 0.044, 1, 2.75e-12),     # a load just past the floor
    (0.02, 0.088, 2, 2.75e-12),     # a stronger drive makes the same edge with twice the load
    (0.02, 0.16, 1, 10e-12),        # heaviest load at the cap
    (1.6, 0.001, 1, 10e-12),        # slow ramp at the cap
])
def test_largest_step_follows_the_slower_of_ramp_and_output(slew, load, drive, expected):
    _, _, step = tables.window(slew, load, drive)
    print(f"slew {slew} ns, load {load} pF, drive {drive}: largest step {step * 1e12:.3g} ps")
    assert step == pytest.approx(expected)


def test_window_lets_the_slowest_output_settle():
    # an edge of ss's 6.8 kohm reaches 2% of its rail ln(50) time constants after it starts
    ramp, stop, _ = tables.window(tables.SLEWS[0], tables.LOADS[-1], 1)
    needed = numpy.log(50) * 6.8e3 * tables.LOADS[-1] * 1e-12
    print(f"{(stop - tables.START - ramp) * 1e9:.2f} ns after the ramp, {needed * 1e9:.2f} ns needed")
    assert stop - tables.START - ramp > needed


def test_leakage_deck_counts_the_input_source():
    circuit, _ = cells.describe("vl_inv_1")
    deck = tables.leakage_deck(circuit, "netlist.spice", TT, [{"A": 0}, {"A": 1}])
    assert "let leak_1 = -(3.3 * i(vVDD) + 3.3 * i(vA))" in deck


@pytest.mark.parametrize("printed", ["leak_0 = 3.9e-13\nleak_1 = -1e-15\n", "leak_0 = 0\nleak_1 = 7e-13\n"])
def test_leakage_that_is_not_positive_fails(tmp_path, monkeypatch, printed):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "vl_inv_1.spice").write_text("* stand-in\n")
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: printed)
    with pytest.raises(ngspice.SpiceError, match="not positive"):
        run.run_leakage(tmp_path, "vl_inv_1", TT)


def test_leakage_states_are_keyed_by_condition(tmp_path, monkeypatch):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "vl_inv_1.spice").write_text("* stand-in\n")
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: "leak_0 = 3.9e-13\nleak_1 = 7.1e-13\n")
    assert run.run_leakage(tmp_path, "vl_inv_1", TT) == {"!A": pytest.approx(0.39), "A": pytest.approx(0.71)}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        run.netlist(tmp_path, "vl_inv_1")


# Liberty

def fake_grid(delay, slew, energy):
    return [[Edge(delay * (1 + i + j) * 1e-12, slew * 1e-12, 6e-15 * VDD, energy * 1e-15)
             for j in range(7)] for i in range(7)]


def fake_result():
    result = run.Result()
    result.leakage = {"!A": 0.4, "A": 0.7}
    result.capacitance = {"A": (0.006, 0.0062)}
    result.tables = {0: {"vdd": VDD, "rise": fake_grid(30, 40, 50), "fall": fake_grid(20, 25, -10)}}
    return result


def fake_library(tmp_path):
    circuit, _ = cells.describe("vl_inv_1")
    logic = cells.logic("vl_inv_1")
    body = liberty.logic_cell("vl_inv_1", 10.8864, logic, circuit, fake_result())
    fill = liberty.physical_cell("vl_fill_1", 3.6288, "fill")
    path = tmp_path / "fake_tt.lib"
    path.write_text(liberty.library("fake_tt", TT, [("vl_inv_1", body, 1), ("vl_fill_1", fill, None)]))
    return path


def test_liberty_reads_back(tmp_path):
    library = parse_liberty(fake_library(tmp_path).read_text())
    cell = library.get_group("cell", "vl_inv_1")
    pin = cell.get_group("pin", "Y")
    timing = pin.get_groups("timing")[0]
    rise = timing.get_group("cell_rise").get_array("values")
    fall = timing.get_group("cell_fall").get_array("values")
    assert rise.shape == (7, 7)
    assert rise[0][0] == pytest.approx(0.030) and fall[0][0] == pytest.approx(0.020)
    assert float(library["nom_voltage"]) == VDD
    assert float(cell.get_group("pin", "A")["capacitance"]) == pytest.approx(0.0061)
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.55)
    assert library.get_group("cell", "vl_fill_1")["is_filler_cell"] == "true"


def test_internal_power_less_the_load_on_a_rising_output(tmp_path):
    library = parse_liberty(fake_library(tmp_path).read_text())
    power = library.get_group("cell", "vl_inv_1").get_group("pin", "Y").get_groups("internal_power")[0]
    rise = power.get_group("rise_power").get_array("values")
    fall = power.get_group("fall_power").get_array("values")
    # 50 fJ less 1 fF at 3.3 V on a rise, and the whole -10 fJ on a fall
    assert rise[0][0] == pytest.approx(0.050 - 0.001 * VDD * VDD)
    assert fall[0][0] == pytest.approx(-0.010)


def test_opensta_reads_the_liberty(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    path = fake_library(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"read [get_name [get_libs fake_tt]]\"\nexit\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "read fake_tt" in result.stdout
    assert "Warning" not in result.stdout + result.stderr
    assert "Error" not in result.stdout + result.stderr


# Verilog

def test_specify_delays_are_the_table_entries(tmp_path):
    library = verilog.read_library(fake_library(tmp_path))
    lines = verilog.module("vl_inv_1", library, ["A", "Y"])
    text = "\n".join(lines)
    print(text)
    i, j = verilog.DELAY_POINT
    rise = 30 * (1 + i + j)
    fall = 20 * (1 + i + j)
    assert f"(A => Y) = ({rise}, {fall});" in text
    assert "assign Y = ~A;" in text
    assert "at 0.2 ns input slew and 0.02 pF load" in lines[0]
    assert "`timescale 1ps/1ps" in lines
    assert "notifier" not in text and "`ifndef YOSYS" not in text


def test_verilog_pins_must_match_the_schematic(tmp_path):
    library = verilog.read_library(fake_library(tmp_path))
    with pytest.raises(ValueError, match="not the schematic"):
        verilog.module("vl_inv_1", library, ["A", "Z"])


def test_unmapped_operator_fails():
    with pytest.raises(ValueError, match="operator"):
        verilog.expression('"A + B"')


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        verilog.read_library(tmp_path / "absent.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (garbled) {\n  cell (x) {\n    area : ;\n")
    with pytest.raises(ValueError, match="unreadable"):
        verilog.read_library(path)


def test_run_folder_pins_ngspice_to_one_thread(tmp_path):
    ngspice.run("* empty\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n", tmp_path / "run")
    assert (tmp_path / "run" / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


def test_conditional_arcs_become_conditional_paths(tmp_path):
    circuit = Circuit("probe_nand", [Port("A", "input"), Port("B", "input"), Port("Y", "output"),
                                     Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")])
    logic = Logic({"Y": "!(A&B)"}, (Arc("A", "Y", "negative_unate", {"B": 1}),
                                    Arc("B", "Y", "negative_unate", {"A": 1})))
    result = run.Result()
    result.leakage = {"!A&!B": 0.1, "!A&B": 0.2, "A&!B": 0.3, "A&B": 0.4}
    result.capacitance = {"A": (0.006, 0.006), "B": (0.007, 0.007)}
    result.tables = {0: {"vdd": VDD, "rise": fake_grid(30, 40, 50), "fall": fake_grid(20, 25, -10)},
                     1: {"vdd": VDD, "rise": fake_grid(35, 40, 50), "fall": fake_grid(25, 25, -10)}}
    path = tmp_path / "nand.lib"
    body = liberty.logic_cell("probe_nand", 10.0, logic, circuit, result)
    path.write_text(liberty.library("nand_tt", TT, [("probe_nand", body, 1)]))
    text = "\n".join(verilog.module("probe_nand", verilog.read_library(path), ["A", "B", "Y"]))
    print(text)
    assert "assign Y = ~(A&B);" in text
    assert "if (B) (A => Y) = (210, 140);" in text
    assert "if (A) (B => Y) = (245, 175);" in text


def test_spec_corners_take_the_skewed_ones_from_the_second_file():
    found = corners.spec_corners()
    print(found)
    assert [corner.name for corner in found] == ["tt", "ss", "ff", "sf", "fs"]
    named = {corner.name: corner for corner in found}
    assert (named["sf"].vdd, named["sf"].temp) == (named["ff"].vdd, named["ff"].temp)
    assert (named["fs"].vdd, named["fs"].temp) == (named["ss"].vdd, named["ss"].temp)


def test_spec_corners_fail_without_the_skewed_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners.spec_corners(skew_limits=tmp_path / "nokit.limits.toml")
