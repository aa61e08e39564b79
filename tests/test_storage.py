# Storage bench

import pathlib

import pytest

from vigillatch import butterfly, storage
from vigillatch.characterise import ngspice

LOOP = storage.LOOPS["vl_stbit_1"]
NETLIST = """* extracted
.subckt vl_stbit_1 WL BL BL_N Q VDD VSS
X0 VSS b Q VSS sg13_hv_nmos w=0.99u l=0.45u
X1 a b xa VSS sg13_hv_nmos w=0.99u l=0.45u
X2 a b ya VDD sg13_hv_pmos w=1.99u l=0.45u
X3 b a xb VSS sg13_hv_nmos w=0.99u l=0.45u
X4 b a yb VDD sg13_hv_pmos w=1.99u l=0.45u
C0 a b 1f
.ends vl_stbit_1
"""
MODELS = pathlib.Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models")


def test_probe_copy_brings_out_the_loop():
    probe, ports = storage.probe_netlist(NETLIST, "vl_stbit_1", LOOP)
    print(probe.splitlines()[0])
    assert ports == ["WL", "BL", "BL_N", "Q", "VDD", "VSS"]
    assert probe.splitlines()[0] == ".subckt vl_stbit_1_probe WL BL BL_N Q VDD VSS a b xa ya xb yb"
    assert storage.device_models(NETLIST, "vl_stbit_1") == ["sg13_hv_nmos", "sg13_hv_pmos"]


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace(" yb ", " yy "), "no net yb"),
    (NETLIST.replace("vl_stbit_1", "vl_other_1"), "no .subckt"),
])
def test_probe_copy_refuses_a_missing_net_or_cell(text, words):
    with pytest.raises(storage.BenchError, match=words):
        storage.probe_netlist(text, "vl_stbit_1", LOOP)


def test_pin_without_a_held_level_fails():
    path = storage.dc_path(LOOP, [3.3])
    ports = ["WL", "BL", "BL_N", "EXTRA", "Q", "VDD", "VSS"]
    with pytest.raises(storage.BenchError, match="EXTRA"):
        storage.path_lines("", ports, LOOP, "vl_stbit_1", path)


def test_path_tables_rise_in_s_and_start_unpowered():
    path = storage.dc_path(LOOP, [3.3, storage.RETENTION_VDD])
    for name in path.points:
        numbers = [float(word) for word in path.table(name).split(", ")]
        s = numbers[0::2]
        print(f"{name}: {len(s)} points")
        assert s[0] == storage.TRANSIENT_S and numbers[1] == 0.0
        assert all(later > earlier for earlier, later in zip(s, s[1:]))
    assert len(path.curves) == 8
    start, end = path.curves["200.0mV_low_fa"]
    assert end == pytest.approx(path.s) and end - start == storage.SWEEP


VDD = 3.3


@pytest.mark.parametrize("a, b, q, idd, expected", [
    (0.91 * VDD, 0.09 * VDD, 0.91 * VDD, 1e-9, True),
    (0.09 * VDD, 0.91 * VDD, 0.09 * VDD, 1e-9, True),
    (0.89 * VDD, 0.09 * VDD, 0.91 * VDD, 1e-9, False),
    (0.91 * VDD, 0.11 * VDD, 0.91 * VDD, 1e-9, False),
    (0.91 * VDD, 0.09 * VDD, 0.09 * VDD, 1e-9, False),
    (0.91 * VDD, 0.09 * VDD, 0.91 * VDD, 0.99 * storage.LEAKAGE_LIMIT, True),
    (0.91 * VDD, 0.09 * VDD, 0.91 * VDD, 1.01 * storage.LEAKAGE_LIMIT, False),
    (0.91 * VDD, 0.09 * VDD, 0.91 * VDD, -1.01 * storage.LEAKAGE_LIMIT, False),
    (0.5 * VDD, 0.5 * VDD, 0.5 * VDD, 1e-9, False),
])
def test_settled_just_past_each_bound(a, b, q, idd, expected):
    assert storage.settled(a, b, q, idd, VDD) == expected


@pytest.mark.parametrize("lobes, expected", [((0.0021, 0.05), True), ((0.0019, 0.05), False), ((0.05, 0.0019), False)])
def test_hold_needs_both_lobes(lobes, expected):
    assert storage.holds(lobes, 0.2) == expected


@pytest.mark.parametrize("high_limit, low_limit", [(0.083, 0.061), (0.061, 0.083)])
def test_retention_supply_takes_the_weaker_state(high_limit, low_limit):
    # each state holds above its own supply, with a lobe growing from there
    def run_at(vdd):
        return max(0.0, 0.3 * (vdd - high_limit)), max(0.0, 0.3 * (vdd - low_limit))

    found = storage.retention_supply(run_at)
    boundary = max(high_limit, low_limit) / (1 - storage.HOLD_LOBE / 0.3)
    print(f"retention supply {found:.4f} V, boundary {boundary:.4f} V")
    assert boundary <= found <= boundary + storage.RETENTION_STEP


def test_retention_bracket_widens_to_the_supply():
    found = storage.retention_supply(lambda vdd: (vdd - 0.6, vdd - 0.6), top=3.3)
    print(f"retention supply {found:.4f} V")
    assert 0.6 < found <= 0.62


def test_retention_with_no_state_held_fails():
    with pytest.raises(storage.BenchError, match="no state holds"):
        storage.retention_supply(lambda vdd: (0.0, 0.0), top=3.3)


def test_garbled_log_fails(tmp_path):
    path = storage.dc_path(LOOP, [VDD, storage.RETENTION_VDD])
    with pytest.raises(ngspice.SpiceError):
        storage.sample_figures("up_a = 3.3\nup_b = garbled\n", tmp_path, path, VDD)


def test_truncated_path_fails(tmp_path):
    path = storage.dc_path(LOOP, [VDD])
    rows = "\n".join(f"{k / 250:g} {k / 250:g} 3.3 0 3.3" for k in range(400))
    (tmp_path / "path.txt").write_text(rows + "\n")
    with pytest.raises(butterfly.CurveError, match="ends at"):
        storage.path_lobes(tmp_path, path, VDD)


def test_missing_path_fails(tmp_path):
    with pytest.raises(butterfly.CurveError, match="no data"):
        storage.path_lobes(tmp_path, storage.dc_path(LOOP, [VDD]), VDD)


def header(section):
    return f".lib {MODELS}/cornerMOShv.lib {section}\n.option seed=5\n.temp 25\n.param vdd=3.3\n"


def test_models_without_mismatch_fail(tmp_path):
    with pytest.raises(storage.BenchError, match="no mismatch terms"):
        storage.threshold_voltages(header("mos_tt"), ["sg13_hv_nmos", "sg13_hv_pmos"], tmp_path)


def test_models_with_mismatch_move_the_threshold(tmp_path):
    found = storage.threshold_voltages(header("mos_tt_mismatch"), ["sg13_hv_nmos", "sg13_hv_pmos"], tmp_path)
    print(found)
    for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        first, second = found[1][model], found[2][model]
        assert 0.3 < first < 1.2 and abs(first - second) > storage.VTH_DIFFERENCE


def test_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert storage.main(["vl_stbit_1"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_stalled_transient_runs_again_with_trap(tmp_path, monkeypatch):
    methods = []

    def fake_run(deck, folder, **options):
        folder.mkdir(parents=True, exist_ok=True)
        methods.append(deck)
        if deck == "gear":
            (folder / "deck.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.6e-06\n")
            raise ngspice.SpiceError("measure failed")
        return "log"

    monkeypatch.setattr(ngspice, "run", fake_run)
    found = storage.simulate(lambda steps, method: (method, None), lambda log, where, path, steps: where, tmp_path)
    print(methods, found)
    assert methods == ["gear", "trap"] and found.name.endswith("trap")


def test_other_spice_error_is_not_run_again(tmp_path, monkeypatch):
    def fake_run(deck, folder, **options):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.log").write_text("Error: unknown subckt\n")
        raise ngspice.SpiceError("unknown subckt")

    monkeypatch.setattr(ngspice, "run", fake_run)
    with pytest.raises(ngspice.SpiceError):
        storage.simulate(lambda steps, method: (method, None), lambda log, where, path, steps: where, tmp_path)
