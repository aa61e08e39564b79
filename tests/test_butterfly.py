# Butterfly lobes

import pathlib
import tomllib

import numpy
import pytest

from test_sizing_second import largest_square
from vigillatch.benches import butterfly

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.0
POINTS = 1001


def limit():
    """The hold SNM limit of the specification, over VDD."""
    rows = tomllib.loads((ROOT / "signoff" / "vigillatch.limits.toml").read_text())["spec"]
    return next(row["min"] for row in rows if row["name"] == "hold_snm_stbit")


def step(threshold, vdd=VDD):
    """An ideal inverting gate that switches at threshold."""
    return lambda x: numpy.where(x > threshold, 0.0, vdd)


def curves(gate_b, gate_a, vdd=VDD):
    """The four curves that the storage deck sweeps, for two gates given as functions."""
    down, up = numpy.linspace(vdd, 0.0, POINTS), numpy.linspace(0.0, vdd, POINTS)
    return {"high_fa": (down, gate_b(down)), "high_fb": (up, gate_a(up)),
            "low_fa": (up, gate_b(up)), "low_fb": (down, gate_a(down))}


def test_ideal_pair_has_half_the_supply():
    high, low = butterfly.lobes_of(curves(step(0.5), step(0.5)), VDD)
    print(f"lobes {high:.4f} and {low:.4f} V")
    assert high == pytest.approx(0.5, abs=0.002)
    assert low == pytest.approx(0.5, abs=0.002)


@pytest.mark.parametrize("threshold_b, threshold_a", [(0.4, 0.5), (0.5, 0.4)])
def test_unequal_lobes_in_both_orders(threshold_b, threshold_a):
    # steps at tb and ta give lobes of min(VDD - tb, ta) with A high and min(tb, VDD - ta) with A low
    high, low = butterfly.lobes_of(curves(step(threshold_b), step(threshold_a)), VDD)
    print(f"thresholds {threshold_b}, {threshold_a}: lobes {high:.4f} and {low:.4f} V")
    assert high == pytest.approx(min(VDD - threshold_b, threshold_a), abs=0.002)
    assert low == pytest.approx(min(threshold_b, VDD - threshold_a), abs=0.002)
    assert min(high, low) == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("offset, passes", [(-0.004, False), (0.004, True)])
def test_just_past_the_limit(side, offset, passes):
    # one lobe at the limit plus or minus 0.4% of VDD, the other wide
    bound = limit()
    threshold = bound + offset if side == "high" else VDD - bound - offset
    gate_a = step(VDD - threshold)
    high, low = butterfly.lobes_of(curves(step(threshold), gate_a), VDD)
    smallest = min(high, low) / VDD
    print(f"{side} lobe {offset:+}: lobes {high:.4f} and {low:.4f} V, SNM {smallest:.4f} against {bound}")
    assert (smallest >= bound) == passes


def test_narrow_lobe():
    # gate B lets go at 0.9 and gate A at 0.05, so the lobe with A high is only 0.05
    high, low = butterfly.lobes_of(curves(step(0.9), step(0.05)), VDD)
    print(f"lobes {high:.4f} and {low:.4f} V")
    assert high == pytest.approx(0.05, abs=0.002)
    assert low == pytest.approx(0.9, abs=0.002)


def test_monostable_pair_has_no_lobe():
    # gates of gain 0.3 cross once, at VDD / 2, so neither state holds
    def weak(x):
        return 0.5 * VDD - 0.3 * (x - 0.5 * VDD)

    high, low = butterfly.lobes_of(curves(weak, weak), VDD)
    print(f"lobes {high:.4f} and {low:.4f} V")
    assert high == 0.0 and low == 0.0


def test_held_state_inside_the_sweep():
    # soft gates leave the held state 2% inside the rails, as at 0.2 V, and the lobe still counts
    def soft(x):
        return 0.02 + 0.96 * VDD / (1 + numpy.exp((x - 0.5 * VDD) / 0.02))

    pair = curves(soft, soft)
    high, low = butterfly.lobes_of(pair, VDD)
    direct = largest_square(*pair["high_fa"], *pair["high_fb"][::-1])
    print(f"lobes {high:.4f} and {low:.4f} V, direct square {direct:.4f} V")
    assert high == pytest.approx(direct, abs=0.003) and high == pytest.approx(low, abs=1e-6)


def test_lone_spike_is_removed():
    # one point off both neighbours, as ngspice leaves at the lowest currents
    pair = curves(step(0.5), step(0.5))
    forced, read = pair["high_fa"]
    read = read.copy()
    read[100] = 0.6
    pair["high_fa"] = (forced, read)
    high, _ = butterfly.lobes_of(pair, VDD)
    print(f"lobe with a spike {high:.4f} V")
    assert high == pytest.approx(0.5, abs=0.002)


def test_read_node_turning_back_fails():
    pair = curves(step(0.5), step(0.5))
    forced, read = pair["high_fa"]
    read = read.copy()
    read[600:610] = 0.0          # back to the held level after the jump, for ten points
    pair["high_fa"] = (forced, read)
    with pytest.raises(butterfly.CurveError, match="turns back"):
        butterfly.lobes_of(pair, VDD)


@pytest.mark.parametrize("change, words", [
    (lambda forced, read: (forced[::-1], read[::-1]), "not swept"),
    (lambda forced, read: (forced[:400], read[:400]), "spans"),
    (lambda forced, read: (forced[:20], read[:20]), "points"),
])
def test_badly_swept_curve_fails(change, words):
    pair = curves(step(0.5), step(0.5))
    pair["low_fb"] = change(*pair["low_fb"])
    with pytest.raises(butterfly.CurveError, match=words):
        butterfly.lobes_of(pair, VDD)


def test_missing_curve_fails():
    pair = curves(step(0.5), step(0.5))
    del pair["high_fb"]
    with pytest.raises(butterfly.CurveError, match="no curve"):
        butterfly.lobes_of(pair, VDD)


def write_files(folder, pair):
    for name, (forced, read) in pair.items():
        numpy.savetxt(folder / f"{name}.txt", numpy.column_stack([forced, read]))


def test_files_in_both_orders(tmp_path):
    write_files(tmp_path, curves(step(0.45), step(0.6)))
    high, low = butterfly.lobes(tmp_path, VDD)
    print(f"lobes {high:.4f} and {low:.4f} V")
    assert high == pytest.approx(0.55, abs=0.002)
    assert low == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("text", ["0 nan\n" * 60, "1 2 3\n" * 60, "0 0.5\n1 0.2\n", "garbled words\n", ""])
def test_garbled_or_truncated_file_fails(tmp_path, text):
    write_files(tmp_path, curves(step(0.5), step(0.5)))
    (tmp_path / "low_fa.txt").write_text(text)
    with pytest.raises(butterfly.CurveError):
        butterfly.lobes(tmp_path, VDD)


def test_missing_file_fails(tmp_path):
    write_files(tmp_path, curves(step(0.5), step(0.5)))
    (tmp_path / "high_fb.txt").unlink()
    with pytest.raises(butterfly.CurveError, match="no data"):
        butterfly.lobes(tmp_path, VDD)


def floating(pair, name):
    """The curve read on a node that floats, wandering back and forth."""
    forced, read = pair[name]
    wander = 0.3 * VDD * (numpy.arange(forced.size) % 40 >= 20)
    pair[name] = (forced, wander)
    return pair


def test_refused_lobe_beside_a_lobe_of_zero_is_left_out():
    # gate A cannot pull A high, so the lobe with A high is 0, and A floats in the A-low sweep
    pair = floating(curves(step(0.5), lambda x: numpy.zeros_like(x)), "low_fb")
    high, low = butterfly.lobes_of(pair, VDD)
    print(f"lobes {high} and {low}")
    assert high == 0.0 and low is None and butterfly.smallest((high, low)) == 0.0


def test_refused_lobe_beside_an_open_lobe_fails():
    pair = floating(curves(step(0.5), step(0.5)), "low_fb")
    with pytest.raises(butterfly.CurveError, match="turns back"):
        butterfly.lobes_of(pair, VDD)


def test_both_lobes_refused_fails():
    pair = floating(floating(curves(step(0.5), step(0.5)), "low_fb"), "high_fb")
    with pytest.raises(butterfly.CurveError, match="turns back"):
        butterfly.lobes_of(pair, VDD)
