# Sizing bench measurements

import importlib.util
import pathlib

import numpy
import pytest

from vigillatch.characterise import ngspice

PATH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "sizing" / "stbit_sizing.py"
spec = importlib.util.spec_from_file_location("stbit_sizing", PATH)
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

VDD = 1.0
SWEEP = numpy.linspace(VDD, 0.0, 1001)


def step(threshold):
    """An ideal inverter that switches at threshold."""
    return lambda x: numpy.where(x > threshold, 0.0, VDD)


def held_high_lobe(threshold_b, threshold_a):
    """Lobe at A high, B low: gate B reads A, gate A reads B."""
    forced_a = SWEEP
    read_b = step(threshold_b)(forced_a)
    forced_b = SWEEP[::-1]
    read_a = step(threshold_a)(forced_b)
    return sizing.lobe(forced_a, read_b, read_a, forced_b)


def test_ideal_pair_has_half_the_supply():
    # a square of VDD / 2 fits between two steps at VDD / 2
    value = held_high_lobe(0.5, 0.5)
    print(f"lobe {value:.4f} V")
    assert value == pytest.approx(0.5 * VDD, abs=0.005)


@pytest.mark.parametrize("threshold_b, threshold_a, expected", [(0.4, 0.5, 0.5), (0.5, 0.4, 0.4)])
def test_lobe_is_the_smaller_side(threshold_b, threshold_a, expected):
    # at A high the square is bounded by VDD - threshold of gate B and by threshold of gate A
    value = held_high_lobe(threshold_b, threshold_a)
    print(f"thresholds {threshold_b}, {threshold_a}: lobe {value:.4f} V")
    assert value == pytest.approx(expected, abs=0.005)


def test_monostable_pair_has_no_lobe():
    # gate B switches below where gate A lets go, so the curves cross once
    value = held_high_lobe(0.9, 0.05)
    print(f"lobe {value:.4f} V")
    assert value < 0.06


def write_curves(folder, threshold_b, threshold_a):
    """Four sweeps as the SNM deck writes them, for a pair of ideal steps."""
    down, up = SWEEP, SWEEP[::-1]
    gate_b, gate_a = step(threshold_b), step(threshold_a)
    tables = {"high_fa": (down, gate_b(down)), "high_fb": (up, gate_a(up)),
              "low_fa": (up, gate_b(up)), "low_fb": (down, gate_a(down))}
    for name, (forced, read) in tables.items():
        numpy.savetxt(folder / f"{name}.txt", numpy.column_stack([forced, read]))


@pytest.mark.parametrize("threshold_b, threshold_a", [(0.4, 0.5), (0.5, 0.4)])
def test_both_lobes_in_both_orders(tmp_path, threshold_b, threshold_a):
    write_curves(tmp_path, threshold_b, threshold_a)
    high, low = sizing.snm_result(tmp_path)
    print(f"lobes {high:.4f} and {low:.4f} V")
    assert high == pytest.approx(min(VDD - threshold_b, threshold_a), abs=0.005)
    assert low == pytest.approx(min(threshold_b, VDD - threshold_a), abs=0.005)
    assert min(high, low) == pytest.approx(0.4, abs=0.005)


def test_garbled_curve_fails(tmp_path):
    write_curves(tmp_path, 0.5, 0.5)
    (tmp_path / "low_fa.txt").write_text("0 nan\n1 2\n")
    with pytest.raises((ngspice.SpiceError, ValueError)):
        sizing.snm_result(tmp_path)


def test_missing_curve_fails(tmp_path):
    write_curves(tmp_path, 0.5, 0.5)
    (tmp_path / "high_fb.txt").unlink()
    with pytest.raises(OSError):
        sizing.snm_result(tmp_path)


def test_curve_off_its_branch_fails():
    read = numpy.array([0.0, 0.5, 1.0, 0.2, 1.0])
    with pytest.raises(ngspice.SpiceError):
        sizing.branch(read, True, "probe")


def test_bisection_finds_each_copy(monkeypatch):
    # two copies with unequal boundaries, and one that never passes
    boundaries = numpy.array([0.30, 1.20, 9.0])
    tried = {}
    monkeypatch.setattr(sizing, "run_all", lambda jobs: None)

    def make_jobs(values):
        tried["values"] = values
        return []

    def read_passes():
        return tried["values"] >= boundaries

    found = sizing.bisect(make_jobs, read_passes, boundaries.shape, 0.05, 5.0, "probe")
    print(f"found {found}")
    resolution = (5.0 - 0.05) / 2 ** sizing.STEPS
    assert found[0] == pytest.approx(0.30, abs=resolution)
    assert found[1] == pytest.approx(1.20, abs=resolution)
    assert found[0] >= 0.30 and found[1] >= 1.20
    assert numpy.isinf(found[2])
