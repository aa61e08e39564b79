# Sizing bench against second methods

import numpy
import pytest

from test_sizing import sizing
from vigillatch.benches import butterfly
from vigillatch.characterise import corners

SIZES = sizing.CANDIDATES[sizing.CHOSEN]


@pytest.fixture(scope="module")
def typical():
    return corners.spec_corners()[0]


def largest_square(forced_x, read_y, read_x, forced_y):
    """Side of the largest square in the lobe at (VDD, 0), found directly.

    The lobe lies above the curve y = lower(x) swept in x and left of the curve
    x = right(y) swept in y. A square with its lower left corner on the first curve
    grows until its upper right corner meets the second."""
    order = numpy.argsort(forced_x)
    lower_x, lower_y = forced_x[order], read_y[order]
    order = numpy.argsort(forced_y)
    right_y, right_x = forced_y[order], read_x[order]
    best = 0.0
    for x in numpy.linspace(lower_x.min(), lower_x.max(), 600):
        y = numpy.interp(x, lower_x, lower_y)
        sides = numpy.linspace(0.0, lower_x.max() - x, 600)
        room = numpy.interp(y + sides, right_y, right_x) - (x + sides)
        fits = sides[room >= 0]
        if fits.size:
            best = max(best, fits.max())
    return best


def test_direct_square_of_ideal_steps():
    # steps at 0.4 (gate B) and 0.7 (gate A) of a 1 V supply leave a lobe 0.6 wide and 0.7 high
    sweep = numpy.linspace(1.0, 0.0, 1001)
    read_b = numpy.where(sweep > 0.4, 0.0, 1.0)
    rising = sweep[::-1]
    read_a = numpy.where(rising < 0.7, 1.0, 0.0)
    side = largest_square(sweep, read_b, read_a, rising)
    rotated = butterfly.lobe(sweep, read_b, read_a, rising)
    print(f"direct {side:.4f} V, rotated axes {rotated:.4f} V")
    assert side == pytest.approx(0.6, abs=0.005)
    assert rotated == pytest.approx(0.6, abs=0.005)


def test_snm_against_a_direct_square(tmp_path, typical):
    print(f"hold SNM of {sizing.CHOSEN} at {typical.name}")
    sizing.run(sizing.snm_deck(typical, SIZES), tmp_path)
    high, low = sizing.snm_result(tmp_path, typical.vdd)
    curves = {name: sizing.read_table(tmp_path / f"{name}.txt")
              for name in ("high_fa", "high_fb", "low_fa", "low_fb")}
    direct_high = largest_square(curves["high_fa"][:, 0], curves["high_fa"][:, 1],
                                 curves["high_fb"][:, 1], curves["high_fb"][:, 0])
    direct_low = largest_square(curves["low_fb"][:, 0], curves["low_fb"][:, 1],
                                curves["low_fa"][:, 1], curves["low_fa"][:, 0])
    print(f"rotated axes {high:.4f} and {low:.4f} V, direct squares {direct_high:.4f} and {direct_low:.4f} V")
    assert high == pytest.approx(direct_high, rel=0.02)
    assert low == pytest.approx(direct_low, rel=0.02)


def test_critical_charge_against_fixed_charges(tmp_path, monkeypatch, typical):
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    print(f"critical charge of {sizing.CHOSEN} at {typical.name}")
    charges = sizing.critical_charges({"probe": (typical, SIZES)}, "strike")["probe"]
    print(f"bisection: {charges} fC")

    # a strike 5% under each charge leaves the bit, 5% over it flips the bit
    held = numpy.array([level for _, level in sizing.STRIKES])
    for share, flips in ((0.95, False), (1.05, True)):
        folder = tmp_path / f"fixed_{share}"
        sizing.run(sizing.strike_deck(typical, {"cell": SIZES}, "cell", charges * share), folder)
        a_end = sizing.read_table(folder / "result.txt")[-1, 1::2]
        flipped = numpy.where(held == 1, a_end < typical.vdd / 2, a_end > typical.vdd / 2)
        print(f"{share} of the charge: A ends at {a_end} V")
        assert list(flipped) == [flips] * len(sizing.STRIKES)


def test_write_time_against_fixed_pulses(tmp_path, monkeypatch, typical):
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    print(f"write time of {sizing.CHOSEN} at {typical.name}")
    cells = {"cell": SIZES}
    times = sizing.write_times({"probe": (typical, cells, ["cell"], None)}, "write")["probe"]
    print(f"bisection: {times} ns")

    # a pulse 10% shorter than each time fails to write, 10% longer writes
    written = numpy.array([[1, 0]])
    for share, writes in ((0.9, False), (1.1, True)):
        folder = tmp_path / f"fixed_{share}"
        sizing.run(sizing.write_deck(typical, cells, ["cell"], times * share), folder)
        state = sizing.final_a_high(folder, 1, typical.vdd)
        print(f"{share} of the time: states {state}")
        assert numpy.array_equal(state == written, numpy.full((1, 2), writes))
