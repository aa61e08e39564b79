# Guard rules checker

import json

import pytest

from cases import guard_cases as cases
from vigillatch import cells, guard

CELL = cases.CELL
HALVES = cases.HALVES
LIMIT = 2.0


def check(tmp_path, halves=HALVES, **drawing):
    path = cases.draw_bit(tmp_path / f"{CELL}.gds", **drawing)
    result = guard.check_cell(path, CELL, halves, LIMIT)
    for line in result["messages"]:
        print(line)
    return result


def verdicts(result):
    return {rule: verdict["verdict"] for rule, verdict in result["rules"].items()}


@pytest.fixture
def library(monkeypatch):
    """Bits of the test library, in place of the project's own."""
    bits = {CELL: ("stbit", HALVES), "gd_gap": ("stbit", HALVES)}
    monkeypatch.setattr(cells, "BITS", bits, raising=False)
    return bits


# rings

def test_closed_rings_pass(tmp_path):
    result = check(tmp_path)
    assert verdicts(result) == {"G1": "pass", "G2": "pass", "G3": "pass"}
    assert result["verdict"] == "pass"
    assert result["rules"]["G1"]["message"] == f"{CELL}: G1 pass"
    assert result["rules"]["G2"]["message"] == f"{CELL}: G2 pass"


def test_rings_in_a_subcell_pass(tmp_path):
    result = check(tmp_path, ring_cell=True)
    assert result["verdict"] == "pass"


def test_gap_in_p_ring_fails(tmp_path):
    result = check(tmp_path, p_gap=True)
    assert verdicts(result) == {"G1": "fail", "G2": "pass", "G3": "pass"}
    assert result["rules"]["G1"]["message"] == (
        f"{CELL}: G1 FAIL: p+ ring has a gap or does not enclose every NMOS of the storage pair")
    assert "G1 FAIL: p+ ring has a gap" in "\n".join(result["messages"])
    assert result["verdict"] == "fail"


def test_gap_in_n_ring_fails(tmp_path):
    result = check(tmp_path, n_gap=True)
    assert verdicts(result) == {"G1": "pass", "G2": "fail", "G3": "pass"}
    assert result["rules"]["G2"]["message"] == (
        f"{CELL}: G2 FAIL: n+ ring has a gap or does not enclose every PMOS of the storage pair")
    assert result["verdict"] == "fail"


@pytest.mark.parametrize("ring, rule, supply", [("p", "G1", "VSS"), ("n", "G2", "VDD")])
def test_ring_off_its_supply_fails(tmp_path, ring, rule, supply):
    result = check(tmp_path, **{f"{ring}_supply": False})
    assert result["rules"][rule]["verdict"] == "fail"
    assert result["rules"][rule]["message"] == f"{CELL}: {rule} FAIL: {ring}+ ring is not connected to {supply}"
    assert result["verdict"] == "fail"


@pytest.mark.parametrize("ring, rule", [("p", "G1"), ("n", "G2")])
def test_ring_without_contact_fails(tmp_path, ring, rule):
    result = check(tmp_path, **{f"{ring}_contact": False})
    assert result["rules"][rule]["message"] == f"{CELL}: {rule} FAIL: {ring}+ ring has no contact"
    assert result["verdict"] == "fail"


# node spacing

def test_spacing_at_the_limit_passes(tmp_path):
    result = check(tmp_path, nmos_spacing=2.0)
    assert result["rules"]["G3"] == {"verdict": "pass", "message": f"{CELL}: G3 pass"}
    assert result["spacing"] == {"um": 2.0, "labels": ["A", "B"], "limit_um": LIMIT}
    assert f"{CELL}: node spacing 2.000 um (A to B)" in result["messages"]


def test_spacing_under_the_limit_fails(tmp_path):
    result = check(tmp_path, nmos_spacing=1.995)
    assert result["rules"]["G3"]["verdict"] == "fail"
    assert result["rules"]["G3"]["message"] == f"{CELL}: G3 FAIL: A to B is 1.995 um, under 2.000 um"
    assert result["spacing"]["um"] == 1.995


@pytest.mark.parametrize("halves", [HALVES, (("YA", "A"), ("YB", "B"))])
@pytest.mark.parametrize("nmos, pmos, pair", [(2.1, 2.5, ["A", "B"]), (2.5, 2.1, ["YA", "YB"])])
def test_least_spacing_wins_in_either_order(tmp_path, halves, nmos, pmos, pair):
    result = check(tmp_path, halves, nmos_spacing=nmos, pmos_spacing=pmos)
    assert result["spacing"]["um"] == 2.1
    assert result["spacing"]["labels"] == pair
    assert result["rules"]["G3"]["verdict"] == "pass"


def test_spacing_is_euclidean(tmp_path):
    # B sits 0.6 um above A's top and 1.2 um to its right
    result = check(tmp_path, nmos_spacing=1.2, nmos_rise=1.6)
    assert result["spacing"]["um"] == 1.342
    assert result["rules"]["G3"]["message"] == f"{CELL}: G3 FAIL: A to B is 1.342 um, under 2.000 um"


def test_point_to_segment_is_exact():
    point = guard.db.Point
    assert guard.point_to_segment(point(3, 4), point(0, 0), point(0, 0)) == 25
    assert guard.point_to_segment(point(5, 7), point(0, 0), point(10, 0)) == 49
    assert guard.point_to_segment(point(-3, 4), point(0, 0), point(10, 0)) == 25
    assert guard.point_to_segment(point(1, 0), point(0, 0), point(1, 1)) == guard.fractions.Fraction(1, 2)


# unreadable inputs

def test_missing_label_raises(tmp_path):
    path = cases.draw_bit(tmp_path / f"{CELL}.gds", missing=("B",))
    with pytest.raises(guard.GuardError, match="no label B"):
        guard.check_cell(path, CELL, HALVES, LIMIT)


def test_label_without_diffusion_raises(tmp_path):
    path = cases.draw_bit(tmp_path / f"{CELL}.gds", islands=("XA",))
    with pytest.raises(guard.GuardError, match="label XA has no diffusion"):
        guard.check_cell(path, CELL, (("A", "XA"), ("B",)), LIMIT)


@pytest.mark.parametrize("halves", [((), ("B",)), (("A",), ()), ((), ()), (), "AB", (("A", "B"), ("B",))])
def test_bad_halves_raise(tmp_path, halves):
    path = cases.draw_bit(tmp_path / f"{CELL}.gds")
    with pytest.raises(guard.GuardError):
        guard.check_cell(path, CELL, halves, LIMIT)


def test_garbled_file_raises(tmp_path):
    path = cases.write_garbled(tmp_path / f"{CELL}.gds")
    with pytest.raises(guard.GuardError, match="not a GDS"):
        guard.check_cell(path, CELL, HALVES, LIMIT)


def test_truncated_file_raises(tmp_path):
    path = cases.write_truncated(tmp_path / f"{CELL}.gds")
    with pytest.raises(guard.GuardError, match="can't be read"):
        guard.check_cell(path, CELL, HALVES, LIMIT)


def test_missing_file_raises(tmp_path):
    with pytest.raises(guard.GuardError, match="no GDS"):
        guard.check_cell(tmp_path / "absent.gds", CELL, HALVES, LIMIT)


def test_missing_cell_raises(tmp_path):
    path = cases.draw_bit(tmp_path / f"{CELL}.gds")
    with pytest.raises(guard.GuardError, match="no cell other"):
        guard.check_cell(path, "other", HALVES, LIMIT)


# command line

def run(tmp_path, *names):
    report = tmp_path / "guard" / "report.json"
    status = guard.main(["--gds-dir", str(tmp_path), "--report", str(report), *names])
    print(f"exit status {status}")
    return status, json.loads(report.read_text())


def test_cli_passes_a_clean_bit(tmp_path, library):
    cases.draw_bit(tmp_path / f"{CELL}.gds")
    status, report = run(tmp_path, CELL)
    assert status == 0
    assert report["verdict"] == "pass"
    entry = report["cells"][CELL]
    assert entry["verdict"] == "pass"
    assert entry["bit"] == "stbit"
    assert entry["rules"]["G1"] == {"verdict": "pass", "message": f"{CELL}: G1 pass"}
    assert entry["spacing"] == {"um": 2.5, "labels": ["A", "B"], "limit_um": LIMIT}


def test_cli_fails_a_ring_gap(tmp_path, library):
    cases.draw_bit(tmp_path / f"{CELL}.gds")
    cases.draw_bit(tmp_path / "gd_gap.gds", cell="gd_gap", p_gap=True)
    status, report = run(tmp_path)
    assert status == 1
    assert report["verdict"] == "fail"
    assert report["cells"][CELL]["verdict"] == "pass"
    assert report["cells"]["gd_gap"]["rules"]["G1"]["message"].startswith("gd_gap: G1 FAIL: p+ ring has a gap")


def test_cli_fails_a_missing_label(tmp_path, library):
    cases.draw_bit(tmp_path / f"{CELL}.gds", missing=("YB",))
    status, report = run(tmp_path, CELL)
    assert status == 1
    assert report["cells"][CELL]["verdict"] == "error"
    assert "no label YB" in report["cells"][CELL]["error"]


def test_cli_fails_a_missing_gds_and_an_unknown_cell(tmp_path, library):
    status, report = run(tmp_path, CELL, "vl_inv_1")
    assert status == 1
    assert "no GDS" in report["cells"][CELL]["error"]
    assert report["cells"]["vl_inv_1"]["error"] == "vl_inv_1: not a bit of the library"


def test_cli_fails_without_bits(tmp_path, monkeypatch):
    monkeypatch.delattr(cells, "BITS", raising=False)
    status, report = run(tmp_path)
    assert status == 1
    assert report["verdict"] == "fail"
    assert "BITS" in report["error"]


# signoff bench

NETLIST = """* gd_bit
.subckt gd_bit VDD VSS
X0 A N1 VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 B N2 VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 YA N3 VDD VDD sg13_hv_pmos w=1u l=0.45u
X3 YB N4 VDD VDD sg13_hv_pmos
+ w=1u l=0.45u
C0 A B 1e-16
.ends gd_bit
"""


def bench(tmp_path, monkeypatch, capsys, netlist):
    if netlist is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        path = tmp_path / "gd_bit.spice"
        path.write_text(netlist)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    status = guard.main(["--bench", "--gds-dir", str(tmp_path)])
    output = capsys.readouterr()
    print(output.err)
    print(f"exit status {status}, stdout {output.out!r}")
    return status, output.out


def test_bench_prints_the_figure_alone(tmp_path, monkeypatch, capsys, library):
    cases.draw_bit(tmp_path / f"{CELL}.gds", nmos_spacing=2.94, pmos_spacing=3.0)
    status, out = bench(tmp_path, monkeypatch, capsys, NETLIST)
    assert status == 0
    assert out == "spacing_stbit_um = 2.940\n"


def test_bench_fails_a_rule(tmp_path, monkeypatch, capsys, library):
    cases.draw_bit(tmp_path / f"{CELL}.gds", p_gap=True)
    status, out = bench(tmp_path, monkeypatch, capsys, NETLIST)
    assert status == 1
    assert out == "spacing_stbit_um = 2.500\n"


def test_bench_fails_without_netlist(tmp_path, monkeypatch, capsys, library):
    cases.draw_bit(tmp_path / f"{CELL}.gds")
    status, out = bench(tmp_path, monkeypatch, capsys, None)
    assert status == 1
    assert out == ""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert guard.main(["--bench", "--gds-dir", str(tmp_path)]) == 1


def test_bench_fails_a_label_missing_from_the_netlist(tmp_path, monkeypatch, capsys, library):
    cases.draw_bit(tmp_path / f"{CELL}.gds")
    netlist = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("X3", "+")))
    status, out = bench(tmp_path, monkeypatch, capsys, netlist)
    assert status == 1
    assert out == ""


def test_bench_fails_a_netlist_of_another_cell(tmp_path, monkeypatch, capsys, library):
    cases.draw_bit(tmp_path / f"{CELL}.gds")
    status, out = bench(tmp_path, monkeypatch, capsys, NETLIST.replace("gd_bit", "vl_inv_1"))
    assert status == 1
    assert out == ""


@pytest.fixture
def two_bits(monkeypatch):
    """Two bits of the test library whose figures have names of their own."""
    bits = {CELL: ("stbit", HALVES), "gd_two": ("welatch", HALVES)}
    monkeypatch.setattr(cells, "BITS", bits, raising=False)
    return bits


def test_bench_prints_a_figure_for_each_bit(tmp_path, monkeypatch, capsys, two_bits):
    cases.draw_bit(tmp_path / f"{CELL}.gds", nmos_spacing=2.94, pmos_spacing=3.0)
    cases.draw_bit(tmp_path / "gd_two.gds", cell="gd_two", nmos_spacing=2.2, pmos_spacing=2.6)
    netlist = NETLIST + NETLIST.replace("gd_bit", "gd_two")
    status, out = bench(tmp_path, monkeypatch, capsys, netlist)
    assert status == 0
    assert out == "spacing_stbit_um = 2.940\nspacing_welatch_um = 2.200\n"


@pytest.mark.parametrize("broken", [CELL, "gd_two"])
def test_bench_fails_when_either_of_two_bits_fails(tmp_path, monkeypatch, capsys, two_bits, broken):
    for name in (CELL, "gd_two"):
        cases.draw_bit(tmp_path / f"{name}.gds", cell=name, p_gap=name == broken)
    status, out = bench(tmp_path, monkeypatch, capsys, NETLIST + NETLIST.replace("gd_bit", "gd_two"))
    assert status == 1
    assert out == "spacing_stbit_um = 2.500\nspacing_welatch_um = 2.500\n"


def test_bench_fails_two_bits_that_share_a_figure(tmp_path, monkeypatch, capsys, library):
    for name in (CELL, "gd_gap"):
        cases.draw_bit(tmp_path / f"{name}.gds", cell=name)
    status, out = bench(tmp_path, monkeypatch, capsys, NETLIST + NETLIST.replace("gd_bit", "gd_gap"))
    assert status == 1
    assert out == ""
