# Storage bench

import pathlib

import numpy
import pytest

from vigillatch import cells, ngspice
from vigillatch.benches import butterfly, mismatch, storage
from vigillatch.bit import Loop

LOOP = cells.LOOPS["vl_stbit_1"]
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


def test_probe_copy_brings_out_the_loop():
    probe, ports = storage.probe_netlist(NETLIST, "vl_stbit_1", LOOP)
    print(probe.splitlines()[0])
    assert ports == ["WL", "BL", "BL_N", "Q", "VDD", "VSS"]
    assert probe.splitlines()[0] == ".subckt vl_stbit_1_probe WL BL BL_N Q VDD VSS a b xa ya xb yb"
    assert mismatch.used_models(storage.subcircuit(NETLIST, "vl_stbit_1")[1], "vl_stbit_1") == \
        ["sg13_hv_nmos", "sg13_hv_pmos"]


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace(" yb ", " yy "), "no net yb"),
    (NETLIST.replace("vl_stbit_1", "vl_other_1"), "no .subckt"),
])
def test_probe_copy_refuses_a_missing_net_or_cell(text, words):
    with pytest.raises(storage.BenchError, match=words):
        storage.probe_netlist(text, "vl_stbit_1", LOOP)


@pytest.mark.parametrize("net", ["level", "fa_level", "hold_wl"])
def test_probe_copy_refuses_a_storage_net_named_as_a_bench_net(net):
    loop = Loop(("a", "b"), ("xa", net), {"WL": "0", "BL": "b", "BL_N": "a"}, "Q")
    text = NETLIST.replace(" ya ", f" {net} ")
    with pytest.raises(storage.BenchError, match=f"{net} share a name"):
        storage.probe_netlist(text, "vl_stbit_1", loop)


def test_welatch_feedback_output_is_not_a_bench_net():
    loop = cells.LOOPS["vl_welatch_1"]
    assert "fb" in loop.inner
    assert not {*loop.nodes, *loop.inner} & storage.BENCH_NETS


def test_pin_without_a_held_level_fails():
    path = storage.dc_path(LOOP, [(3.3, storage.UNIFORM)])
    ports = ["WL", "BL", "BL_N", "EXTRA", "Q", "VDD", "VSS"]
    with pytest.raises(storage.BenchError, match="EXTRA"):
        storage.path_lines("", ports, LOOP, "vl_stbit_1", path)


SAMPLE_PATH = [(3.3, storage.WINDOWED), (storage.RETENTION_VDD, storage.COARSE_ONLY)]


def test_path_tables_rise_in_s_and_start_unpowered():
    path = storage.dc_path(LOOP, SAMPLE_PATH)
    for name in path.points:
        numbers = [float(word) for word in path.table(name).split(", ")]
        s = numbers[0::2]
        print(f"{name}: {len(s)} points")
        assert s[0] == storage.TRANSIENT_S and numbers[1] == 0.0
        assert all(later > earlier for earlier, later in zip(s, s[1:]))
    assert len(path.curves) == 8
    start, end = path.curves["200.0mV_low_fa"]
    assert end == pytest.approx(path.s)


def test_curves_end_on_a_dc_point():
    path = storage.dc_path(LOOP, SAMPLE_PATH)
    for name, (start, end) in path.curves.items():
        points = (end - start) * storage.STEPS
        print(f"{name}: {points:.6f} points")
        assert points == pytest.approx(round(points), abs=1e-6)


def test_full_step_windows_only_at_vdd():
    path = storage.dc_path(LOOP, SAMPLE_PATH)
    assert sorted(path.windows) == sorted(name for name in path.curves if name.startswith("3300.0mV"))
    start, end = path.curves["3300.0mV_high_fa"]
    (begin, stop), = path.windows["3300.0mV_high_fa"]
    share = storage.WINDOW[1] - storage.WINDOW[0]
    print(f"curve {start:g} to {end:g}, window {begin:g} to {stop:g}")
    assert stop - begin == pytest.approx(storage.SWEEP * share, abs=1 / storage.STEPS)
    assert end - start < storage.SWEEP * (share + (1 - share) / storage.COARSE) + 2 / storage.STEPS

    # the retention run keeps the full step and needs no window
    assert storage.dc_path(LOOP, [(3.3, storage.UNIFORM)]).windows == {}


def steep_curve(jump_at):
    """A curve on the grid of one window from s = 0.4 to 0.8, whose read node jumps at jump_at."""
    s = numpy.round(numpy.arange(0, 1.0001, 0.004), 6)
    forced = 3.3 * (1 - s)
    read = numpy.where(s >= jump_at, 3.3, 0.0)
    return s, forced, read


@pytest.mark.parametrize("jump_at, inside", [(0.404, True), (0.8, True), (0.396, False), (0.808, False)])
def test_jump_just_inside_and_just_outside_the_window(jump_at, inside):
    s, forced, read = steep_curve(jump_at)
    if inside:
        storage.check_window(s, forced, read, [(0.4, 0.8)], storage.STEPS, "case")
    else:
        with pytest.raises(storage.Steep, match="outside"):
            storage.check_window(s, forced, read, [(0.4, 0.8)], storage.STEPS, "case")


def test_steep_windowed_run_is_run_again_at_the_full_step(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, **options: runs.append(deck) or "log")

    def read(log, where, path, steps):
        if path:
            raise storage.Steep("steepens outside")
        return where.name

    found = storage.simulate(lambda steps, method, windowed: (windowed, windowed), read, tmp_path, windowed=True)
    print(runs, found)
    assert runs == [True, False] and found == "steps_250"


def test_steep_run_at_the_full_step_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, **options: "log")

    def read(log, where, path, steps):
        raise storage.Steep("steepens outside")

    with pytest.raises(storage.Steep):
        storage.simulate(lambda steps, method, windowed: (None, None), read, tmp_path)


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
    path = storage.dc_path(LOOP, [(VDD, storage.WINDOWED), (storage.RETENTION_VDD, storage.COARSE_ONLY)])
    with pytest.raises(ngspice.SpiceError):
        storage.sample_figures("up_a = 3.3\nup_b = garbled\n", tmp_path, path, VDD)


def test_truncated_path_fails(tmp_path):
    path = storage.dc_path(LOOP, [(VDD, storage.UNIFORM)])
    rows = "\n".join(f"{k / 250:g} {k / 250:g} 3.3 0 3.3" for k in range(400))
    (tmp_path / "path.txt").write_text(rows + "\n")
    with pytest.raises(butterfly.CurveError, match="ends at"):
        storage.path_lobes(tmp_path, path, VDD)


def test_missing_path_fails(tmp_path):
    with pytest.raises(butterfly.CurveError, match="no data"):
        storage.path_lobes(tmp_path, storage.dc_path(LOOP, [(VDD, storage.UNIFORM)]), VDD)


def test_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert storage.main(["vl_stbit_1"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def stalling_run(stalls, decks):
    """An ngspice stand-in whose deck (method and largest step) stalls when listed."""
    def fake_run(deck, folder, **options):
        folder.mkdir(parents=True, exist_ok=True)
        decks.append(deck)
        if deck in stalls:
            (folder / "deck.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.6e-06\n")
            raise ngspice.SpiceError("measure failed")
        return "log"
    return fake_run


def attempt_deck(steps, method, windowed):
    return f"{method[0]} {method[1]:g}", None


def test_stalled_transient_runs_again_with_trap(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(ngspice, "run", stalling_run({"gear 2e-08"}, decks))
    found = storage.simulate(attempt_deck, lambda log, where, path, steps: where, tmp_path)
    print(decks, found)
    assert decks == ["gear 2e-08", "trap 2e-08"] and found.name.endswith("trap_20ns")


def test_transient_stalled_in_both_methods_takes_the_short_step(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(ngspice, "run", stalling_run({"gear 2e-08", "trap 2e-08"}, decks))
    found = storage.simulate(attempt_deck, lambda log, where, path, steps: where, tmp_path)
    print(decks, found)
    assert decks == ["gear 2e-08", "trap 2e-08", "gear 5e-09"] and found.name.endswith("gear_5ns")


def test_transient_that_stalls_in_every_attempt_fails(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(ngspice, "run", stalling_run({"gear 2e-08", "trap 2e-08", "gear 5e-09"}, decks))
    with pytest.raises(ngspice.SpiceError):
        storage.simulate(attempt_deck, lambda log, where, path, steps: where, tmp_path)
    assert len(decks) == 3


def test_other_spice_error_is_not_run_again(tmp_path, monkeypatch):
    def fake_run(deck, folder, **options):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.log").write_text("Error: unknown subckt\n")
        raise ngspice.SpiceError("unknown subckt")

    monkeypatch.setattr(ngspice, "run", fake_run)
    with pytest.raises(ngspice.SpiceError):
        storage.simulate(attempt_deck, lambda log, where, path, steps: where, tmp_path)


def test_each_supply_takes_its_own_tolerance_in_one_file():
    path = storage.dc_path(LOOP, [(3.3, storage.WINDOWED), (0.2, storage.COARSE_ONLY)])
    commands = storage.path_commands(LOOP, path, 250)
    print("\n".join(commands))
    sweeps = [line for line in commands if line.startswith("dc ")]
    tolerances = [line for line in commands if line.startswith("option ")]
    assert len(sweeps) == 2
    assert tolerances == ["option gmin=1e-18 abstol=1e-16", "option gmin=1e-18 abstol=1e-18"]
    low_start = path.supplies[1][0]
    assert sweeps[0] == f"dc vs 0 {low_start - 0.004:g} 0.004"
    assert sweeps[1] == f"dc vs {low_start:g} {path.s + 0.004:g} 0.004"
    assert commands.index("set appendwrite") > commands.index(sweeps[1])
    assert sum(line.startswith("wrdata path.txt") for line in commands) == 2


def test_a_low_supply_alone_keeps_the_tight_tolerance():
    path = storage.dc_path(LOOP, [(0.15, storage.UNIFORM)])
    commands = storage.path_commands(LOOP, path, 250)
    assert commands[0] == "option gmin=1e-18 abstol=1e-18"
    assert "set appendwrite" not in commands
