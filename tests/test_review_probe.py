# Keeper loop analysis of the TI-ST review probes

import importlib.util
import pathlib

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "review" / "analyze_probe1.py"
spec = importlib.util.spec_from_file_location("analyze_probe1", SCRIPT)
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)

VDD = probe.VDD
SWEEP = np.linspace(0.0, VDD, 3301)


def inverter(x, threshold=VDD / 2, gain=400.0):
    return VDD / 2 * (1 - np.tanh(gain * (x - threshold)))


def test_ideal_pair_is_bistable_with_half_supply_lobes():
    points = probe.crossings(SWEEP, inverter(SWEEP), SWEEP, inverter(SWEEP))
    print(points)
    assert len(points) == 3
    lobes = probe.snm(SWEEP, inverter(SWEEP), SWEEP, inverter(SWEEP), points)
    print(lobes)
    # a pair of ideal inverters switching at VDD/2 has two square lobes of side VDD/2
    assert lobes == pytest.approx([VDD / 2, VDD / 2], rel=0.02)


def test_unequal_lobes_swap_with_the_thresholds():
    first = probe.snm(SWEEP, inverter(SWEEP, 1.3), SWEEP, inverter(SWEEP, 1.65),
                      probe.crossings(SWEEP, inverter(SWEEP, 1.3), SWEEP, inverter(SWEEP, 1.65)))
    second = probe.snm(SWEEP, inverter(SWEEP, 1.65), SWEEP, inverter(SWEEP, 1.3),
                       probe.crossings(SWEEP, inverter(SWEEP, 1.65), SWEEP, inverter(SWEEP, 1.3)))
    print(first, second)
    # ideal steps at ta and tb give lobes of min(tb, VDD - ta) and min(VDD - tb, ta)
    assert first == pytest.approx([1.65, 1.30], rel=0.02)
    assert second == pytest.approx([1.30, 1.65], rel=0.02)


def test_held_input_gives_one_crossing():
    held = np.full_like(SWEEP, VDD)
    points = probe.crossings(SWEEP, held, SWEEP, inverter(SWEEP))
    assert len(points) == 1
    assert points[0][0] == pytest.approx(VDD)
    assert points[0][1] == pytest.approx(0.0, abs=1e-3)


def test_switching_point_of_a_ramp(tmp_path):
    curve = tmp_path / "gate_up.txt"
    np.savetxt(curve, np.column_stack([SWEEP, inverter(SWEEP, 2.0)]))
    points, start, end = probe.switching(curve)
    assert points == pytest.approx([2.0], abs=0.002)
    assert (start, end) == pytest.approx((VDD, 0.0), abs=1e-3)


def test_garbled_curve_fails(tmp_path):
    curve = tmp_path / "curve_a_up.txt"
    curve.write_text("0.0 3.3\n0.1 three\n")
    with pytest.raises(ValueError):
        probe.load(curve)


def test_one_column_curve_fails(tmp_path):
    curve = tmp_path / "curve_a_up.txt"
    curve.write_text("0.0\n0.1\n")
    with pytest.raises(ValueError):
        probe.load(curve)
