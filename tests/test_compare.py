# Kit comparison tests

import pathlib
import re

import pytest

from cases import latch_liberty
from vigillatch import cells, compare, ngspice
from vigillatch.characterise import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "vl_inv_1.spice"
LIBRARY = corners.liberty_path(ROOT / "build" / "lib", "tt")
VDD = 3.3
AGREEMENT = 0.10                # largest share by which Liberty and ngspice FO4 delays may differ

# Synthetic inverter whose tables are linear, so bilinear lookup is exact
SLEWS = (0.05, 0.25, 0.5)
LOADS = (0.01, 0.04)
CAPACITANCE = 0.005
SYNTHETIC_VDD = 2.0
SLOW = {"delay": lambda slew, load: 0.3 * slew + 4 * load,
        "transition": lambda slew, load: 0.5 * slew + 7.5 * load,
        "power": lambda slew, load: 0.02 + 0.1 * slew}
FAST = {"delay": lambda slew, load: 0.1 * slew + 2 * load,
        "transition": lambda slew, load: 0.25 * slew + 2.5 * load,
        "power": lambda slew, load: 0.01 + 0.05 * slew}


def table(name, template, formula):
    rows = [", ".join(f"{formula(slew, load):.10g}" for load in LOADS) for slew in SLEWS]
    body = ", \\\n            ".join(f'"{row}"' for row in rows)
    return (f"        {name} ({template}) {{\n"
            f"          values ( \\\n            {body} \\\n          );\n"
            f"        }}\n")


def synthetic(name, rise_slow, leakage_order):
    """Liberty text of one inverter; leakage_order lists (when, pW) pairs."""
    rise, fall = (SLOW, FAST) if rise_slow else (FAST, SLOW)
    index_1 = ", ".join(f"{slew:g}" for slew in SLEWS)
    index_2 = ", ".join(f"{load:g}" for load in LOADS)
    leakage = "".join(f'    leakage_power () {{\n      value : {value:g};\n      when : "{when}";\n    }}\n'
                      for when, value in leakage_order)
    templates = "".join(f"  {kind} ({template}) {{\n    variable_1 : {first};\n"
                        f"    variable_2 : total_output_net_capacitance;\n"
                        f'    index_1 ("{index_1}");\n    index_2 ("{index_2}");\n  }}\n'
                        for kind, template, first in (("lu_table_template", "delay_3x2", "input_net_transition"),
                                                      ("power_lut_template", "energy_3x2", "input_transition_time")))
    return ("/* synthetic inverter */\n"
            "library (synthetic) {\n"
            "  delay_model : table_lookup;\n"
            "  capacitive_load_unit (1,pf);\n"
            '  leakage_power_unit : "1pW";\n'
            '  time_unit : "1ns";\n'
            '  voltage_unit : "1V";\n'
            "  nom_temperature : 25;\n"
            f"  nom_voltage : {SYNTHETIC_VDD:g};\n"
            + templates +
            f"  cell ({name}) {{\n"
            "    area : 4.5;\n"
            "    cell_leakage_power : 30;\n"
            + leakage +
            f"    pin (A) {{\n      direction : input;\n      capacitance : {CAPACITANCE:g};\n    }}\n"
            "    pin (Y) {\n      direction : output;\n      function : \"!A\";\n"
            '      timing () {\n        related_pin : "A";\n        timing_sense : negative_unate;\n'
            + table("cell_rise", "delay_3x2", rise["delay"])
            + table("rise_transition", "delay_3x2", rise["transition"])
            + table("cell_fall", "delay_3x2", fall["delay"])
            + table("fall_transition", "delay_3x2", fall["transition"])
            + '      }\n      internal_power () {\n        related_pin : "A";\n'
            + table("rise_power", "energy_3x2", rise["power"])
            + table("fall_power", "energy_3x2", fall["power"])
            + "      }\n    }\n  }\n}\n")


def write_synthetic(folder, name="vl_inv_1", rise_slow=True):
    order = [("!A", 10), ("A", 50)] if rise_slow else [("A&!Y", 50), ("!A&Y", 10)]
    path = pathlib.Path(folder) / f"{name}.lib"
    path.write_text(synthetic(name, rise_slow, order))
    return path


def read(path, name="vl_inv_1"):
    return compare.read_cell(compare.read_library(path), name, "tt", str(path))


def test_interpolation_matches_hand_values():
    first = (1.0, 3.0)
    second = (10.0, 20.0, 40.0)
    values = [[1.0, 2.0, 4.0],
              [5.0, 7.0, 11.0]]

    # Check centre, edge and corner points
    for x, y, expected in ((2.0, 15.0, 3.75), (1.0, 30.0, 3.0), (2.5, 20.0, 5.75),
                           (3.0, 40.0, 11.0), (1.0, 10.0, 1.0)):
        found = compare.interpolate(first, second, values, x, y)
        print(f"table at ({x:g}, {y:g}) is {found:.6g}, expected {expected:g}")
        assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y", [(0.999, 15.0), (3.001, 15.0), (2.0, 9.99), (2.0, 40.01)])
def test_point_outside_index_fails(x, y):
    print(f"looking up ({x:g}, {y:g}) outside the index")
    with pytest.raises(compare.LibertyError, match="extrapolation"):
        compare.interpolate((1.0, 3.0), (10.0, 20.0, 40.0), [[1, 2, 4], [5, 7, 11]], x, y)


@pytest.mark.parametrize("rise_slow", [True, False])
def test_fanout_point_of_synthetic_inverter(tmp_path, rise_slow):
    cell = read(write_synthetic(tmp_path, rise_slow=rise_slow))
    result = compare.figures(cell)
    print(f"rise slow {rise_slow}: slews {result.point.rise_slew:.6g} and {result.point.fall_slew:.6g} ns, "
          f"delays {result.rise_delay:.6g} and {result.fall_delay:.6g} ns "
          f"after {result.point.iterations} iterations")

    # Hand solution at 0.02 pF with the slow edge's slew 0.2 ns and the fast edge's 0.1 ns
    slow = {"slew": 0.2, "delay": 0.11, "energy": 0.03}
    fast = {"slew": 0.1, "delay": 0.06, "energy": 0.02}
    rise, fall = (slow, fast) if rise_slow else (fast, slow)
    assert result.point.load == pytest.approx(0.02, rel=1e-12)
    assert result.point.rise_slew == pytest.approx(rise["slew"], abs=1e-6)
    assert result.point.fall_slew == pytest.approx(fall["slew"], abs=1e-6)
    assert result.rise_delay == pytest.approx(rise["delay"], abs=1e-6)
    assert result.fall_delay == pytest.approx(fall["delay"], abs=1e-6)
    assert result.delay == pytest.approx(0.085, abs=1e-6)
    assert result.rise_energy == pytest.approx(rise["energy"], abs=1e-6)
    assert result.fall_energy == pytest.approx(fall["energy"], abs=1e-6)
    assert result.internal_energy == pytest.approx(0.05, abs=1e-6)
    assert result.cycle_energy == pytest.approx(0.05 + 0.02 * SYNTHETIC_VDD ** 2, abs=1e-6)

    # Check leakage by state, whichever order and form the conditions take
    assert (cell.leakage, cell.leakage_low, cell.leakage_high) == (30, 10, 50)
    assert cell.vdd == SYNTHETIC_VDD


def test_fanout_point_that_does_not_converge_fails(tmp_path):
    cell = read(write_synthetic(tmp_path))
    print("solving the FO4 slews with two iterations")
    with pytest.raises(compare.LibertyError, match="did not converge"):
        compare.figures(cell, iterations=2)


def test_missing_file_fails(tmp_path):
    print("reading an absent Liberty")
    with pytest.raises(FileNotFoundError):
        compare.read_library(tmp_path / "absent.lib")
    with pytest.raises(FileNotFoundError):
        compare.main(["--ours", str(tmp_path / "absent.lib"), "--output", str(tmp_path / "out.md")])
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("cut", ["syntax", "truncated", "no fall_power"])
def test_garbled_liberty_fails(tmp_path, cut):
    text = synthetic("vl_inv_1", True, [("!A", 10), ("A", 50)])
    if cut == "syntax":
        text = text.replace("area : 4.5;", "area : ;")
    elif cut == "truncated":
        text = text[:len(text) // 2]
    else:
        start = text.index("        fall_power")
        text = text[:start] + text[text.index("        }\n", start) + 10:]
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    print(f"reading a Liberty with {cut}")
    with pytest.raises(compare.LibertyError):
        compare.figures(read(path))


def test_kit_liberty_reads():
    cell = read(compare.KIT, "sg13g2_inv_1")
    print(f"sg13g2_inv_1: area {cell.area:g} um2, input {cell.capacitance * 1e3:.4g} fF at {cell.vdd:g} V")
    assert cell.area == pytest.approx(5.4432)
    assert cell.capacitance == pytest.approx(0.00286745)
    assert cell.vdd == pytest.approx(1.2)


def test_document_names_its_sources(tmp_path, monkeypatch):
    monkeypatch.delitem(cells.CELLS, "vl_welatch_1", raising=False)
    ours = write_synthetic(tmp_path)
    kit = write_synthetic(tmp_path, "sg13g2_inv_1", rise_slow=False)
    output = tmp_path / "doc" / "kit_comparison.md"
    assert compare.main(["--ours", str(ours), "--kit", str(kit), "--output", str(output)]) == 0

    lines = output.read_text().splitlines()
    print(lines[0])
    assert "written by vigillatch.compare" in lines[0]
    assert str(ours) in lines[0] and str(kit) in lines[0]
    assert "| FO4 delay (ps) | 85.00 | 85.00 | 1.00 |" in lines
    assert "| Total energy per cycle at FO4 (fJ) | 130.0 | 130.0 | 1.00 |" in lines


def bench_deck(netlist):
    """The signoff bench inv_kit with the tt header that signoff would give it."""
    bench = (ROOT / "benches" / "inv_kit.sp").read_text().splitlines()
    header = next(corner for corner in corners.read() if corner.name == "tt").header()
    return "\n".join(bench[:1] + header + [f".param vdd={VDD:g}", f".include {netlist}"] + bench[1:]) + "\n"


def test_fo4_figures_match_the_bench(tmp_path):
    for path in (NETLIST, LIBRARY):
        assert path.is_file(), f"{path} is missing: run make library first"

    # Read the Liberty figures
    liberty = compare.figures(read(LIBRARY))
    print(f"Liberty FO4: rise {liberty.rise_delay * 1e3:.4g} ps, fall {liberty.fall_delay * 1e3:.4g} ps, "
          f"mean {liberty.delay * 1e3:.4g} ps, leakage {liberty.cell.leakage:.4g} pW, "
          f"energy per cycle {liberty.cycle_energy * 1e3:.4g} fJ")

    # Run the chain of the bench
    print(f"running benches/inv_kit.sp in {tmp_path}")
    log = ngspice.run(bench_deck(NETLIST), tmp_path)
    bench = ngspice.printed(log, ["fo4_ps", "leakage_pw", "energy_fj"], tmp_path)
    print(f"bench: FO4 {bench['fo4_ps']:.4g} ps, leakage {bench['leakage_pw']:.4g} pW, "
          f"energy per cycle {bench['energy_fj']:.4g} fJ")
    print(f"Liberty over bench FO4: {liberty.delay * 1e3 / bench['fo4_ps']:.4f}")

    assert liberty.delay * 1e3 == pytest.approx(bench["fo4_ps"], rel=AGREEMENT)
    assert liberty.cell.leakage == pytest.approx(bench["leakage_pw"], rel=0.05)
    assert liberty.cycle_energy * 1e3 == pytest.approx(bench["energy_fj"], rel=0.05)


# latches

def write_latch(folder, cells, name="latch.lib", extra_templates=""):
    path = pathlib.Path(folder) / name
    path.write_text(latch_liberty.library(cells, extra_templates))
    return path


def read_latch(path, name="vl_welatch_1"):
    return compare.read_latch(compare.read_library(path), name, "tt", str(path))


@pytest.mark.parametrize("rise_larger", [True, False])
def test_latch_figures_match_hand_values(tmp_path, rise_larger):
    path = write_latch(tmp_path, [latch_liberty.cell("vl_welatch_1", "WE", rise_larger)])
    result = compare.latch_figures(read_latch(path))
    print(f"rise larger {rise_larger}: setup {result.setup_rise:.4g} and {result.setup_fall:.4g} ns, "
          f"hold {result.hold_rise:.4g} and {result.hold_fall:.4g} ns")

    # Check the hand values at 0.2 ns and 0.02 pF
    assert (result.cell.enable, result.cell.data, result.cell.output) == ("WE", "D", "Q")
    assert result.enable_rise == pytest.approx(0.26, abs=1e-9)
    assert result.enable_fall == pytest.approx(0.30, abs=1e-9)
    assert result.enable_delay == pytest.approx(0.28, abs=1e-9)
    assert result.data_rise == pytest.approx(0.29, abs=1e-9)
    assert result.data_fall == pytest.approx(0.31, abs=1e-9)
    assert result.pulse == pytest.approx(0.40, abs=1e-9)
    assert result.internal_energy == pytest.approx(0.015, abs=1e-9)
    assert result.write_energy == pytest.approx(0.015 + 0.5 * 0.02 * latch_liberty.VDD ** 2, abs=1e-9)
    assert result.cell.capacitance == {"D": pytest.approx(0.004), "WE": pytest.approx(0.006)}
    assert result.cell.leakage == pytest.approx(20.0) and result.cell.area == pytest.approx(30.0)

    # The larger constraint is taken whichever edge has it
    assert result.setup == pytest.approx(0.20, abs=1e-9)
    assert result.hold == pytest.approx(-0.08, abs=1e-9)
    assert (result.setup_rise > result.setup_fall) == rise_larger
    assert (result.hold_fall > result.hold_rise) == rise_larger


def test_latch_point_outside_an_index_fails(tmp_path):
    text = latch_liberty.library([latch_liberty.cell("vl_welatch_1")])
    text = text.replace('index_1 ("0.05, 0.5");\n    index_2 ("0.05, 0.5");', 'index_1 ("0.3, 0.5");\n    index_2 ("0.05, 0.5");')
    path = tmp_path / "narrow.lib"
    path.write_text(text)
    print("reading setup and hold at 0.2 ns from an index that starts at 0.3 ns")
    with pytest.raises(compare.LibertyError, match="extrapolation"):
        compare.latch_figures(read_latch(path))


def test_missing_latch_cell_fails(tmp_path):
    path = write_latch(tmp_path, [latch_liberty.cell("vl_other_1")])
    print("reading vl_welatch_1 from a Liberty that holds only vl_other_1")
    with pytest.raises(compare.LibertyError, match="expected one cell vl_welatch_1, found 0"):
        read_latch(path)


def cut_group(text, marker, inside=False):
    """The text without the first group whose opening line holds marker, or with inside, without the
    group around the first line that holds marker."""
    middle = text.index(marker)
    opening = text.rindex("{\n", 0, middle) if inside else text.index("{\n", middle)
    start = text.rindex("\n", 0, opening) + 1
    depth = 0
    for position in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[:start] + text[position + 2:]
    raise AssertionError(f"no end of the group of {marker}")


@pytest.mark.parametrize("marker, inside, says", [
    ("timing_type : hold_falling;", True, "hold_falling group"),
    ("timing_type : min_pulse_width;", True, "min_pulse_width group"),
    ("latch (IQ, IQN)", False, "latch group"),
])
def test_missing_latch_group_fails(tmp_path, marker, inside, says):
    text = cut_group(latch_liberty.library([latch_liberty.cell("vl_welatch_1")]), marker, inside)
    path = tmp_path / "cut.lib"
    path.write_text(text)
    print(f"reading a latch without its {says}")
    with pytest.raises(compare.LibertyError, match=says):
        compare.latch_figures(read_latch(path))


@pytest.mark.parametrize("table", ["fall_power", "fall_constraint", "cell_rise"])
def test_missing_latch_table_fails(tmp_path, table):
    text = latch_liberty.library([latch_liberty.cell("vl_welatch_1")])
    text = cut_group(text, f"        {table} (")
    path = tmp_path / "cut.lib"
    path.write_text(text)
    print(f"reading a latch whose first {table} table is missing")
    with pytest.raises(compare.LibertyError, match=f"{table}: expected one table, found 0"):
        compare.latch_figures(read_latch(path))


@pytest.mark.parametrize("cut", ["syntax", "truncated", "letters in a constraint", "short pulse row"])
def test_garbled_latch_liberty_fails(tmp_path, cut):
    text = latch_liberty.library([latch_liberty.cell("vl_welatch_1")])
    if cut == "syntax":
        text = text.replace("area : 30;", "area : ;")
    elif cut == "truncated":
        text = text[:len(text) // 2]
    elif cut == "letters in a constraint":
        first = text.index('"', text.index("rise_constraint (constraint_2x2)")) + 1
        text = text[:first] + "x" + text[first:]
    else:
        text = text.replace('values ("0.325, 0.55");', 'values ("0.325");')
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    print(f"reading a latch Liberty with {cut}")
    with pytest.raises(compare.LibertyError):
        compare.latch_figures(read_latch(path))


def test_constraint_template_in_the_other_order_fails(tmp_path):
    text = latch_liberty.library([latch_liberty.cell("vl_welatch_1")])
    text = text.replace("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                        "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")
    path = tmp_path / "swapped.lib"
    path.write_text(text)
    with pytest.raises(compare.LibertyError, match="indexes related_pin_transition by constrained_pin_transition"):
        compare.latch_figures(read_latch(path))


def test_output_that_is_not_the_state_fails(tmp_path):
    text = latch_liberty.library([latch_liberty.cell("vl_welatch_1")]).replace('function : "IQ";', 'function : "D";')
    path = tmp_path / "function.lib"
    path.write_text(text)
    with pytest.raises(compare.LibertyError, match="not the latch state IQ"):
        read_latch(path)


def test_kit_latch_reads():
    cell = read_latch(compare.KIT, "sg13g2_dlhq_1")
    result = compare.latch_figures(cell)
    print(f"sg13g2_dlhq_1: area {cell.area:g} um2, {cell.enable} to Q {result.enable_delay * 1e3:.4g} ps, "
          f"setup {result.setup * 1e3:.4g} ps, hold {result.hold * 1e3:.4g} ps, "
          f"energy per write {result.write_energy * 1e3:.4g} fJ")
    assert (cell.enable, cell.data, cell.output) == ("GATE", "D", "Q")
    assert cell.area == pytest.approx(30.8448) and cell.vdd == pytest.approx(1.2)
    assert cell.capacitance == {"D": pytest.approx(0.00228262), "GATE": pytest.approx(0.00228336)}
    assert cell.leakage == pytest.approx(368.537)
    # the setup of a rising D and the hold of a falling D are the larger at this point
    assert result.setup == result.setup_rise and result.hold == result.hold_fall


def combined_liberty(folder, latch_cells, inverter_name="vl_inv_1", name="ours.lib"):
    """The synthetic inverter and latch cells in one library."""
    # both take the slews and loads of the same two templates
    assert (SLEWS, LOADS) == (latch_liberty.SLEWS, latch_liberty.LOADS)
    text = synthetic(inverter_name, True, [("!A", 10), ("A", 50)])
    inverter = text[text.index("  cell ("):text.rindex("}")]
    path = pathlib.Path(folder) / name
    path.write_text(latch_liberty.library([inverter] + latch_cells))
    return path


def test_document_has_a_latch_section_once_the_latch_is_a_library_cell(tmp_path, monkeypatch):
    ours = combined_liberty(tmp_path, [latch_liberty.cell("vl_welatch_1", "WE", True)])
    kit = combined_liberty(tmp_path, [latch_liberty.cell("sg13g2_dlhq_1", "GATE", False)], "sg13g2_inv_1", "kit.lib")

    # Without the cell in the library the page compares the inverter only
    monkeypatch.delitem(cells.CELLS, "vl_welatch_1", raising=False)
    output = tmp_path / "plain.md"
    assert compare.main(["--ours", str(ours), "--kit", str(kit), "--output", str(output)]) == 0
    assert "## vl_welatch_1" not in output.read_text()

    monkeypatch.setitem(cells.CELLS, "vl_welatch_1", lambda: None)
    output = tmp_path / "latch.md"
    assert compare.main(["--ours", str(ours), "--kit", str(kit), "--output", str(output)]) == 0
    lines = output.read_text().splitlines()
    print("\n".join(lines[-26:]))
    assert "## vl_welatch_1 and sg13g2_dlhq_1" in lines
    assert "| WE (GATE) to Q delay (ps) | 280.0 | 280.0 | 1.00 |" in lines
    assert "| Setup (ps) | 200.0 | 200.0 | 1.00 |" in lines
    assert "| Hold (ps) | -80.00 | -80.00 | 1.00 |" in lines
    assert "| Setup, D rising (ps) | 200.0 | 160.0 | 1.25 |" in lines
    assert "| Energy per write, load included (fJ) | 55.00 | 55.00 | 1.00 |" in lines


def test_latch_missing_from_our_liberty_fails(tmp_path, monkeypatch):
    ours = combined_liberty(tmp_path, [])
    monkeypatch.setitem(cells.CELLS, "vl_welatch_1", lambda: None)
    output = tmp_path / "doc.md"
    print("comparing a registered vl_welatch_1 that the Liberty lacks")
    with pytest.raises(compare.LibertyError, match="vl_welatch_1"):
        compare.main(["--ours", str(ours), "--output", str(output)])
    assert not output.exists()


# vl_welatch_1 against its benches

LATCH_NETLIST = ROOT / "build" / "extracted" / "vl_welatch_1.spice"


def measured(log, name):
    """A delay measure's value from its line in the log."""
    match = re.search(rf"^{name}\s*=\s*(\S+)\s+targ=", log, re.M)
    assert match, f"no measure {name} in the log"
    return float(match.group(1))


def run_bench(name, folder, netlist):
    """A signoff bench with the tt header and netlist that signoff would give it; returns its log."""
    bench = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    header = next(corner for corner in corners.read() if corner.name == "tt").header()
    deck = "\n".join(bench[:1] + header + [f".param vdd={VDD:g}", f".include {netlist}"] + bench[1:]) + "\n"
    print(f"running benches/{name}.sp in {folder}")
    return ngspice.run(deck, folder)


def test_latch_figures_match_the_benches(tmp_path):
    for path in (LATCH_NETLIST, LIBRARY):
        assert path.is_file(), f"{path} is missing: run make library first"
    liberty = compare.latch_figures(read_latch(LIBRARY))

    # Each edge of the bench, as ngspice's measures print it
    log = run_bench("welatch_kit", tmp_path / "kit", LATCH_NETLIST)
    edges = {name: measured(log, name) for name in ("we_rise", "we_fall", "d_rise", "d_fall")}
    edges.update(ngspice.printed(log, ["write_energy_fj"], tmp_path))
    leakage = ngspice.printed(run_bench("welatch_leakage", tmp_path / "leakage", LATCH_NETLIST),
                              ["leakage_pw"], tmp_path)["leakage_pw"]
    pairs = {"we_rise": liberty.enable_rise, "we_fall": liberty.enable_fall,
             "d_rise": liberty.data_rise, "d_fall": liberty.data_fall}
    for name, table in pairs.items():
        print(f"{name}: Liberty {table * 1e3:.4g} ps, bench {edges[name] * 1e12:.4g} ps")
    print(f"energy per write: Liberty {liberty.write_energy * 1e3:.4g} fJ, bench {edges['write_energy_fj']:.4g} fJ")
    print(f"leakage: Liberty {liberty.cell.leakage:.4g} pW, bench {leakage:.4g} pW")

    # Rise and fall differ by about 10% in each arc, so a swapped edge fails at 3%
    for name, table in pairs.items():
        assert table * 1e3 == pytest.approx(edges[name] * 1e12, rel=0.03)
    assert liberty.write_energy * 1e3 == pytest.approx(edges["write_energy_fj"], rel=0.05)
    assert liberty.cell.leakage == pytest.approx(leakage, rel=0.02)
