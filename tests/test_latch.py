# Latch description, decks, searches, Liberty and Verilog

import re
import shutil
import subprocess

import numpy
import pytest
from liberty.parser import parse_liberty

from vigillatch import cells, ngspice, verilog
from vigillatch.circuit import Circuit, Port
from vigillatch.logic import Arc, Latch, Logic
from vigillatch.characterise import latch, liberty, run, tables
from vigillatch.characterise.corners import Corner
from vigillatch.characterise.waveform import Edge, EdgeError

VDD = 3.3
TT = Corner("tt", "tt", VDD, 25.0)
BIT = cells.logic("vl_stbit_1").latch


def bit_circuit():
    circuit, _ = cells.describe("vl_stbit_1")
    return circuit


def plain_latch():
    """A write-enabled latch with no complement pin, as vl_welatch_1 will be."""
    circuit = Circuit("probe_welatch", [Port("D", "input"), Port("WE", "input"), Port("Q", "output"),
                                        Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")])
    return circuit, Logic.for_latch("WE", "D", "Q", nodes=("A", "B"))


# latch description

def test_bit_is_a_latch_on_the_bit_line_pair():
    logic = cells.logic("vl_stbit_1")
    assert logic.functions == {"Q": "IQ"} and logic.arcs == ()
    assert BIT.inputs() == ["WL", "BL", "BL_N"]
    assert BIT.data_levels(1) == {"BL": 1, "BL_N": 0}
    assert BIT.data_levels(0) == {"BL": 0, "BL_N": 1}


def test_latch_without_complement_drives_only_its_data():
    _, logic = plain_latch()
    assert logic.latch.inputs() == ["WE", "D"]
    assert logic.latch.data_levels(1) == {"D": 1}


@pytest.mark.parametrize("pins", [("WL", "WL", "Q", ""), ("WL", "BL", "Q", "BL"), ("", "BL", "Q", "")])
def test_latch_pins_must_be_named_and_distinct(pins):
    enable, data, output, complement = pins
    with pytest.raises(ValueError, match="named and distinct"):
        Latch(enable, data, output, ("A", "B"), complement)


@pytest.mark.parametrize("nodes", [("A",), ("A", "A"), ("A", "B", "C")])
def test_latch_names_two_storage_nets(nodes):
    with pytest.raises(ValueError, match="two storage nets"):
        Latch("WL", "BL", "Q", nodes)


def test_latch_logic_takes_no_other_arcs_or_function():
    storage = Latch("WL", "BL", "Q", ("A", "B"))
    with pytest.raises(ValueError, match="come from its latch"):
        Logic({"Q": "IQ"}, (Arc("BL", "Q", "positive_unate"),), latch=storage)
    with pytest.raises(ValueError, match="only function"):
        Logic({"Q": "BL"}, latch=storage)
    with pytest.raises(ValueError, match="no logic"):
        Logic(physical="fill", latch=storage)


# transition decks

def point_block(deck, i, j):
    """Control lines of one table point, from its first alter to its wrdata."""
    lines = deck.split(".control\n")[1].split("destroy all\n")
    return next(block for block in lines if f"point_{i}_{j}.txt" in block)


def test_enable_deck_stores_the_old_value_then_raises_the_enable():
    points = [(i, j) for i in range(7) for j in range(7)]
    deck = latch.transition_deck(bit_circuit(), "bit.spice", TT, BIT, "WL", True, 1, points)
    print(deck[:1500])
    assert deck.count("\ntran ") == 49 and deck.count("wrdata") == 49 and "reset" not in deck
    assert ".nodeset v(xdut.A)=0 v(xdut.B)=3.3\n" in deck

    # At the capacitance point WL starts high, falls to store 0, BL changes, and WL rises as the edge
    block = point_block(deck, 2, 0)
    print(block)
    assert "alter @vWL[pwl] = [ 0 3.3 5e-11 3.3 2.16666667e-10 0 2.05e-09 0 2.21666667e-09 3.3 ]" in block
    assert "alter @vBL[pwl] = [ 0 0 1.05e-09 0 1.21666667e-09 3.3 ]" in block
    assert "alter @vBL_N[pwl] = [ 0 3.3 1.05e-09 3.3 1.21666667e-09 0 ]" in block
    assert "tran 4.167e-12 4.24667e-09 0 4.167e-12" in block

    # Every other point holds 0 with the new data set, and WL rises at START
    block = point_block(deck, 0, 1)
    print(block)
    assert "alter @vWL[pwl] = [ 0 0 5e-11 0 8.33333333e-11 3.3 ]" in block
    assert "alter @vBL[pwl] = [ 0 3.3 5e-11 3.3 ]" in block
    assert "alter @vBL_N[pwl] = [ 0 0 5e-11 0 ]" in block
    assert "alter cload = 4e-15" in block
    assert "wrdata point_0_1.txt v(WL) v(Q) i(vVDD) i(vWL) i(vBL) i(vBL_N)" in block


def test_enable_deck_for_a_falling_output_stores_one():
    deck = latch.transition_deck(bit_circuit(), "bit.spice", TT, BIT, "WL", False, 1, [(2, 0), (0, 0)])
    assert ".nodeset v(xdut.A)=3.3 v(xdut.B)=0\n" in deck
    assert "alter @vBL[pwl] = [ 0 3.3 1.05e-09 3.3 1.21666667e-09 0 ]" in point_block(deck, 2, 0)
    assert "alter @vBL_N[pwl] = [ 0 0 1.05e-09 0 1.21666667e-09 3.3 ]" in point_block(deck, 2, 0)
    assert "alter @vBL[pwl] = [ 0 0 5e-11 0 ]" in point_block(deck, 0, 0)


def test_data_deck_switches_the_pair_together_while_enabled():
    deck = latch.transition_deck(bit_circuit(), "bit.spice", TT, BIT, "BL", True, 1, [(3, 3)])
    assert "vWL WL 0 3.3" in deck
    assert "alter @vBL[pwl] = [ 0 0 5e-11 0 3.83333333e-10 3.3 ]" in deck
    assert "alter @vBL_N[pwl] = [ 0 3.3 5e-11 3.3 3.83333333e-10 0 ]" in deck
    assert "alter cload = 2e-14" in deck
    assert "wrdata point_3_3.txt v(BL) v(Q) i(vVDD) i(vBL)\n" in deck


def test_deck_without_points_fails():
    with pytest.raises(ValueError, match="at least one"):
        latch.transition_deck(bit_circuit(), "bit.spice", TT, BIT, "WL", True, 1, [])


def test_latch_without_complement_has_no_complement_source():
    circuit, logic = plain_latch()
    deck = latch.transition_deck(circuit, "we.spice", TT, logic.latch, "WE", True, 1, [(0, 0)])
    assert "vD D 0 pwl(" in deck and "BL_N" not in deck
    assert "wrdata point_0_0.txt v(WE) v(Q) i(vVDD) i(vWE) i(vD)\n" in deck


def test_welatch_steers_its_feedback_net_with_the_inverse_node():
    circuit, _ = plain_latch()
    storage = cells.logic("vl_welatch_1").latch
    assert (storage.enable, storage.data, storage.output, storage.complement) == ("WE", "D", "Q", "")
    deck = latch.transition_deck(circuit, "we.spice", TT, storage, "D", False, 1, [(0, 0)])
    assert ".nodeset v(xdut.A)=3.3 v(xdut.B)=0 v(xdut.FB)=0\n" in deck
    leakage = latch.leakage_deck(circuit, "we.spice", TT, storage, latch.leakage_states(storage))
    assert ".nodeset v(xdut.A)={stored} v(xdut.B)={3.3-stored} v(xdut.FB)={3.3-stored}\n" in leakage


@pytest.mark.parametrize("followers", [("A",), ("FB", "FB"), ("",)])
def test_followers_must_be_new_nets(followers):
    with pytest.raises(ValueError, match="storage nets"):
        Latch("WE", "D", "Q", ("A", "B"), followers=followers)


def test_deck_for_a_pin_outside_the_latch_fails():
    with pytest.raises(ValueError, match="neither the enable nor the data"):
        latch.transition_deck(bit_circuit(), "bit.spice", TT, BIT, "BL_N", True, 1, [(0, 0)])
    circuit, logic = plain_latch()
    circuit.ports.insert(0, Port("RESET", "input"))
    with pytest.raises(ValueError, match="not the latch's"):
        latch.transition_deck(circuit, "we.spice", TT, logic.latch, "WE", True, 1, [(0, 0)])


def enable_run_file(path, output_rises, delay=150e-12):
    """Waveforms of an enable run: WL falls at START, BL changes at 1.05 ns, WL rises at 2.05 ns."""
    time = numpy.linspace(0, 4e-9, 8001)
    fast = latch.ramp(latch.SETUP_SLEW)
    edge = latch.enable_edge()
    enable = numpy.interp(time, [0, 50e-12, 50e-12 + fast, edge, edge + 100e-12, 1], [VDD, VDD, 0, 0, VDD, VDD])
    start, end = (0, VDD) if output_rises else (VDD, 0)
    middle = edge + 50e-12 + delay
    output = numpy.interp(time, [0, middle - 50e-12, middle + 50e-12, 1], [start, start, end, end])
    supply = numpy.where((time > middle - 50e-12) & (time < middle), -1e-4, -1e-12)
    gate = numpy.where((time > 50e-12) & (time < 50e-12 + fast), 1e-15 / fast, 0.0)
    gate -= numpy.where((time > edge) & (time < edge + 100e-12), 1e-15 / 100e-12, 0.0)
    change = 50e-12 + latch.PREPARE
    sign = 1 if output_rises else -1
    data = numpy.where((time > change) & (time < change + fast), -sign * 2e-16 / fast, 0.0)
    numpy.savetxt(path, numpy.column_stack([time, enable, output, supply, gate, data, -data]))


def held_enable_run_file(path, output_rises, delay=150e-12):
    """Waveforms of an enable run that starts with the old value held: WL rises at START."""
    time = numpy.linspace(0, 2.5e-9, 5001)
    enable = numpy.interp(time, [0, 50e-12, 150e-12, 1], [0, 0, VDD, VDD])
    start, end = (0, VDD) if output_rises else (VDD, 0)
    middle = 100e-12 + delay
    output = numpy.interp(time, [0, middle - 50e-12, middle + 50e-12, 1], [start, start, end, end])
    supply = numpy.where((time > middle - 50e-12) & (time < middle), -1e-4, -1e-12)
    gate = -numpy.where((time > 50e-12) & (time < 150e-12), 1e-15 / 100e-12, 0.0)
    data = numpy.zeros_like(time)
    numpy.savetxt(path, numpy.column_stack([time, enable, output, supply, gate, data, data]))


@pytest.mark.parametrize("output_rises", [True, False])
def test_enable_run_that_starts_held_is_measured_from_start(tmp_path, output_rises):
    held_enable_run_file(tmp_path / tables.point_file(0, 3), output_rises)
    edge = latch.measure_transition(tmp_path, [(0, 3)], TT, BIT, "WL", output_rises)[(0, 3)]
    print(edge)
    assert edge.delay == pytest.approx(150e-12, rel=1e-3)
    assert edge.input_charge == pytest.approx(1e-15, rel=1e-2)

    # read as if it had written first, the run has no edge after 2.05 ns
    with pytest.raises(EdgeError):
        held_enable_run_file(tmp_path / tables.point_file(*tables.CAPACITANCE_POINT), output_rises)
        latch.measure_transition(tmp_path, [tables.CAPACITANCE_POINT], TT, BIT, "WL", output_rises)


@pytest.mark.parametrize("output_rises", [True, False])
def test_enable_run_is_measured_from_its_last_edge(tmp_path, output_rises):
    enable_run_file(tmp_path / tables.point_file(2, 0), output_rises)
    edges = latch.measure_transition(tmp_path, [(2, 0)], TT, BIT, "WL", output_rises)
    edge = edges[(2, 0)]
    print(edge)
    # WL is at 50% 50 ps after it begins to rise, and Q 150 ps after that
    assert edge.delay == pytest.approx(150e-12, rel=1e-3)
    assert edge.input_charge == pytest.approx(1e-15, rel=1e-2)
    assert edge.supply_energy == pytest.approx(VDD * 1e-4 * 50e-12, rel=2e-2)

    charges = latch.preparing_charges(tmp_path, (2, 0), BIT, output_rises)
    assert charges["WL"] == (pytest.approx(-1e-15, rel=1e-2), False)
    assert charges["BL"] == (pytest.approx(2e-16 if output_rises else -2e-16, rel=1e-2), output_rises)
    assert charges["BL_N"][1] == (not output_rises)


def test_enable_run_whose_output_never_changes_fails(tmp_path):
    enable_run_file(tmp_path / tables.point_file(0, 0), True, delay=5e-9)
    with pytest.raises(EdgeError, match="point_0_0"):
        latch.measure_transition(tmp_path, [(0, 0)], TT, BIT, "WL", True)


def test_garbled_enable_run_fails(tmp_path):
    (tmp_path / tables.point_file(0, 0)).write_text("0 0 3.3 0 0 0\n1e-12 0 3.3 0 0\n")
    with pytest.raises(ngspice.SpiceError):
        latch.measure_transition(tmp_path, [(0, 0)], TT, BIT, "WL", True)


def test_data_charge_of_the_wrong_sign_fails(tmp_path):
    enable_run_file(tmp_path / tables.point_file(2, 0), True)
    data = numpy.loadtxt(tmp_path / tables.point_file(2, 0))
    data[:, 5] = -data[:, 5]
    numpy.savetxt(tmp_path / tables.point_file(2, 0), data)
    with pytest.raises(EdgeError, match="wrong sign"):
        latch.preparing_charges(tmp_path, (2, 0), BIT, True)


# constraint timing and decks

@pytest.mark.parametrize("kind", latch.KINDS)
@pytest.mark.parametrize("slews", [(0.02, 1.6), (1.6, 0.02), (0.2, 0.2)])
def test_every_bracket_end_begins_after_start(kind, slews):
    for offset in latch.constraint_bracket(kind, *slews):
        edge, middle, stop = latch.constraint_timing(kind, *slews, offset)
        assert edge - latch.ramp(slews[1]) / 2 >= tables.START - 1e-15
        assert middle - latch.ramp(slews[0]) / 2 >= tables.START - 1e-15
        assert stop >= max(edge + latch.ramp(slews[1]) / 2, middle + latch.ramp(slews[0]) / 2) + latch.SETTLE
        # setup data comes offset before the enable's middle, hold data offset after it
        assert middle - edge == pytest.approx(-offset if kind == "setup" else offset)


def test_bracket_ends_clear_both_edges():
    data, enable = 0.2, 1.6
    reach = (latch.ramp(data) + latch.ramp(enable)) / 2
    assert latch.constraint_bracket("setup", data, enable) == (
        pytest.approx(-reach - latch.CLEAR), pytest.approx(reach + latch.REACH))
    assert latch.constraint_bracket("hold", data, enable) == (
        pytest.approx(-reach - latch.REACH), pytest.approx(reach + latch.CLEAR))


def test_unknown_constraint_fails():
    with pytest.raises(ValueError, match="unknown constraint"):
        latch.constraint_timing("recovery", 0.1, 0.1, 0.0)


@pytest.mark.parametrize("kind, data_rises, expected", [
    ("setup", True, 1), ("setup", False, 0), ("hold", True, 0), ("hold", False, 1)])
def test_expected_end(kind, data_rises, expected):
    assert latch.expected_end(kind, data_rises) == expected


def test_constraint_deck_runs_each_trial():
    trials = [(0.02, 0.2, 150e-12), (1.6, 0.02, -300e-12)]
    deck = latch.constraint_deck(bit_circuit(), "bit.spice", TT, BIT, "hold", True, 1, trials)
    print(deck)
    assert deck.count("\ntran ") == 2 and "reset" not in deck
    assert "print end_1 top_1 bottom_1" in deck
    edge, middle, stop = latch.constraint_timing("hold", 1.6, 0.02, -300e-12)
    data_half, enable_half = latch.ramp(1.6) / 2, latch.ramp(0.02) / 2
    assert f"alter @vWL[pwl] = [ 0 3.3 {edge - enable_half:.9g} 3.3 {edge + enable_half:.9g} 0 ]" in deck
    assert f"alter @vBL[pwl] = [ 0 0 {middle - data_half:.9g} 0 {middle + data_half:.9g} 3.3 ]" in deck
    assert f"alter @vBL_N[pwl] = [ 0 3.3 {middle - data_half:.9g} 3.3 {middle + data_half:.9g} 0 ]" in deck
    assert f"tran 2e-11 {stop:.6g} 0 2e-11" in deck
    # BL changes 300 ps before WL's middle, and the ramps of the first trial open the deck
    assert edge - middle == pytest.approx(300e-12)
    assert "vWL WL 0 pwl(0 3.3 " in deck and "vBL BL 0 pwl(0 0 " in deck


@pytest.mark.parametrize("share, holds", [(0.099, True), (0.101, False), (0.5, False), (0.95, False)])
def test_captured_limit(share, holds):
    assert latch.held(VDD - share * VDD, 1, VDD) == holds
    assert latch.held(share * VDD, 0, VDD) == holds


@pytest.mark.parametrize("moved, stands", [(0.49, True), (0.51, False)])
@pytest.mark.parametrize("expected", [0, 1])
def test_held_output_may_move_half_its_swing(moved, stands, expected):
    away = moved * VDD if expected == 0 else VDD - moved * VDD
    top, bottom = (away, 0.0) if expected == 0 else (VDD, away)
    end = expected * VDD
    assert latch.passed("hold", expected, end, top, bottom, VDD) == stands
    # setup asks only for the new value at the end
    assert latch.passed("setup", expected, end, top, bottom, VDD)
    assert not latch.passed("setup", expected, VDD - end, top, bottom, VDD)


def test_hold_that_ends_at_the_wrong_value_fails():
    assert not latch.passed("hold", 1, 0.0, VDD, VDD, VDD)
    assert not latch.passed("hold", 0, 0.2 * VDD, 0.2 * VDD, 0.2 * VDD, VDD)


# bisection

def fake_evaluate(boundaries, calls):
    """Pass where a value lies beyond its point's boundary, on the side given by the boundary's sign."""
    def evaluate(trials):
        calls.append(len(trials))
        outcome = []
        for point, value in trials:
            boundary, passing_above = boundaries[point]
            outcome.append(value > boundary if passing_above else value < boundary)
        return outcome
    return evaluate


def test_bisection_finds_unequal_boundaries_in_both_orders():
    boundaries = {"a": (0.3137, True), "b": (-0.7021, True), "c": (0.25, False), "d": (-0.1, False)}
    brackets = {"a": (-1.0, 1.0), "b": (-1.0, 1.0), "c": (1.0, -1.0), "d": (1.0, -2.0)}
    calls = []
    found = latch.bisect(fake_evaluate(boundaries, calls), brackets, resolution=1e-4)
    print(found, calls)
    for point, (boundary, passing_above) in boundaries.items():
        assert abs(found[point] - boundary) <= 1e-4
        assert (found[point] > boundary) == passing_above or found[point] == boundary
    # one call checks the ends, and each later call runs every open point at once
    assert calls[0] == 8 and max(calls[1:]) == 4 and len(calls) <= 2 + 15


def test_bisection_stops_at_its_resolution():
    calls = []
    found = latch.bisect(fake_evaluate({"a": (0.0, True)}, calls), {"a": (-1.0, 1.0)}, resolution=0.25)
    assert found["a"] == pytest.approx(0.25)
    assert len(calls) == 1 + 3


def test_bisection_leaves_idle_points_at_their_passing_end():
    calls = []
    evaluate = fake_evaluate({"a": (0.3, True), "b": (0.1, True)}, calls)

    # b rests once its whole bracket lies under a's failing end
    def idle(brackets):
        return {"b"} if brackets["b"][1] <= brackets["a"][0] else set()
    found = latch.bisect(evaluate, {"a": (0.0, 1.0), "b": (0.0, 1.0)}, resolution=1e-3, idle=idle)
    print(found, calls)
    assert abs(found["a"] - 0.3) <= 1e-3
    assert found["b"] == pytest.approx(0.25)
    assert calls[:3] == [4, 2, 2] and set(calls[3:]) == {1}


@pytest.mark.parametrize("brackets, says", [
    ({"a": (0.5, 1.0)}, "passes at the bracket end"),       # boundary 0.3 lies outside
    ({"a": (-1.0, 0.2)}, "fails at the bracket end"),
    ({"a": (1.0, -1.0)}, "passes at the bracket end"),      # ends swapped
])
def test_bisection_refuses_a_bracket_that_misses_the_boundary(brackets, says):
    with pytest.raises(latch.SearchError, match=says):
        latch.bisect(fake_evaluate({"a": (0.3, True)}, []), brackets)


def test_bisection_refuses_a_short_answer():
    with pytest.raises(latch.SearchError, match="outcomes"):
        latch.bisect(lambda trials: [True], {"a": (-1.0, 1.0)})


def test_margin_moves_towards_the_passing_side():
    assert latch.widened(100e-12, +1) == pytest.approx(103e-12)
    assert latch.widened(-200e-12, +1) == pytest.approx(-196e-12)
    assert latch.widened(-200e-12, -1) == pytest.approx(-204e-12)


@pytest.mark.parametrize("boundary, value, says", [
    (0.71, 1.0, None),              # 30% short is 0.70, just past the boundary
    (0.69, 1.0, "still passes"),    # 30% short is 0.70, still passing
    (1.01, 1.0, "own value"),
    (-1.29, -1.0, None),            # a negative value: 30% short is -1.30
    (-1.31, -1.0, "still passes"),
])
def test_confirmation_limits(boundary, value, says):
    evaluate = fake_evaluate({"a": (boundary, True)}, [])
    if says is None:
        latch.confirm(evaluate, {"a": value}, +1)
    else:
        with pytest.raises(latch.SearchError, match=says):
            latch.confirm(evaluate, {"a": value}, +1)


@pytest.mark.parametrize("boundary, value, says", [
    (-3.39e-12, 6.6e-12, None),             # cut by 10 ps to -3.4 ps, just past the boundary
    (-3.41e-12, 6.6e-12, "still passes"),
    (-20.9e-12, -11e-12, None),             # a negative value: cut to -21 ps
    (-21.1e-12, -11e-12, "still passes"),
    (-51.9e-12, -40e-12, None),             # 30% of 40 ps is 12 ps, more than the least cut
    (-52.1e-12, -40e-12, "still passes"),
])
def test_value_near_zero_is_cut_by_the_least_cut(boundary, value, says):
    evaluate = fake_evaluate({"a": (boundary, True)}, [])
    print(f"boundary {boundary * 1e12:.2f} ps, value {value * 1e12:.2f} ps, "
          f"cut to {latch.shortened(value, +1) * 1e12:.2f} ps")
    if says is None:
        latch.confirm(evaluate, {"a": value}, +1)
    else:
        with pytest.raises(latch.SearchError, match=says):
            latch.confirm(evaluate, {"a": value}, +1)


@pytest.mark.parametrize("order", [(800e-12, 90e-12), (90e-12, 800e-12)])
def test_bisection_stops_at_a_share_of_large_values(order):
    boundaries = {"a": (order[0], True), "b": (order[1], True)}
    calls = []
    found = latch.bisect(fake_evaluate(boundaries, calls), {"a": (0.0, 2e-9), "b": (0.0, 2e-9)},
                         share=latch.RESOLUTION_SHARE)
    print({point: f"{value * 1e12:.3f} ps" for point, value in found.items()}, calls)
    for point, (boundary, _) in boundaries.items():
        width = max(latch.RESOLUTION, latch.RESOLUTION_SHARE * boundary)
        assert boundary < found[point] <= boundary + 1.02 * width
    # the share saves rounds on the large value only
    plain = []
    latch.bisect(fake_evaluate(boundaries, plain), {"a": (0.0, 2e-9), "b": (0.0, 2e-9)})
    print(f"{sum(calls)} trials with the share, {sum(plain)} without")
    assert sum(plain) - 4 <= sum(calls) < sum(plain)


# whole constraint searches with a stand-in for ngspice

def stand_in(boundary_of, seen):
    """An ngspice run that reads each trial's offset from the deck and prints Q at the end."""
    def fake_run(deck, folder):
        seen.append(deck)
        kind = "setup" if "setup of" in deck.splitlines()[0] else "hold"
        rises = "rise at" in deck.splitlines()[0]
        expected = latch.expected_end(kind, rises)
        values = {}
        lines = []
        for line in deck.splitlines():
            # the middle and the 20% to 80% time of each ramp
            match = re.match(r"alter @v(WL|BL)\[pwl\] = \[ \S+ \S+ (\S+) \S+ (\S+) \S+ \]", line)
            if match:
                begin, end = float(match.group(2)), float(match.group(3))
                values[match.group(1)] = (0.5 * (begin + end), (end - begin) * tables.RAMP_SHARE)
            match = re.match(r"print end_(\d+) ", line)
            if match:
                (edge, wslew), (middle, dslew) = values["WL"], values["BL"]
                offset = edge - middle if kind == "setup" else middle - edge
                passed = offset > boundary_of(kind, dslew, wslew)
                level = expected if passed else 1 - expected
                top, bottom = (level, level) if passed else (1, 0)
                for name, value in (("end", level), ("top", top), ("bottom", bottom)):
                    lines.append(f"{name}_{match.group(1)} = {value * VDD:.6e}")
        return "\n".join(lines) + "\n"
    return fake_run


@pytest.mark.parametrize("kind", latch.KINDS)
def test_constraint_table_follows_data_and_enable_slews(tmp_path, monkeypatch, kind):
    # unequal growth on both axes, so a transposed grid fails
    def boundary_of(kind, data_slew, enable_slew):
        size = 150e-12 + 0.1 * data_slew + 0.3 * enable_slew
        return size if kind == "setup" else -size
    seen = []
    monkeypatch.setattr(ngspice, "run", stand_in(boundary_of, seen))
    grid = latch.run_constraint(tmp_path, TT, bit_circuit(), "bit.spice", BIT, kind, True, 1)
    slews = latch.constraint_slews()
    for i, data_slew in enumerate(slews):
        for j, enable_slew in enumerate(slews):
            boundary = boundary_of(kind, data_slew * 1e-9, enable_slew * 1e-9)
            expected = latch.widened(boundary, +1)
            resolution = max(latch.RESOLUTION, latch.RESOLUTION_SHARE * abs(boundary))
            assert expected <= grid[i][j] <= expected + 1.02 * resolution
    print(f"{len(seen)} runs of {kind}")
    assert len(seen) < 20


def test_constraint_search_stops_when_the_latch_never_captures(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", stand_in(lambda *args: 1.0, []))
    with pytest.raises(latch.SearchError, match="fails at the bracket end"):
        latch.run_constraint(tmp_path, TT, bit_circuit(), "bit.spice", BIT, "setup", False, 1)


def test_constraint_search_stops_on_a_garbled_print(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: "end_0 = 3.3\nend_1 = 3.3x\n")
    with pytest.raises(ngspice.SpiceError, match="unreadable"):
        latch.run_constraint(tmp_path, TT, bit_circuit(), "bit.spice", BIT, "setup", False, 1)


def test_constraint_search_stops_on_a_failed_run(tmp_path, monkeypatch):
    def failing(deck, folder):
        raise ngspice.SpiceError(f"{folder}: doAnalyses: TRAN:  Timestep too small")
    monkeypatch.setattr(ngspice, "run", failing)
    with pytest.raises(ngspice.SpiceError, match="round_00"):
        latch.run_constraint(tmp_path, TT, bit_circuit(), "bit.spice", BIT, "hold", True, 1)


# leakage states

def test_leakage_states_keep_the_pair_complementary():
    states = latch.leakage_states(BIT)
    whens = [liberty.when_text(state) for state in states]
    print(whens)
    assert len(states) == 6
    assert all(state["BL"] != state["BL_N"] for state in states)
    # an enabled latch holds its data, a disabled one either value
    assert all(state["Q"] == state["BL"] for state in states if state["WL"])
    assert "BL&!BL_N&!Q&!WL" in whens and "!BL&BL_N&Q&!WL" in whens and "BL&!BL_N&Q&WL" in whens


def test_leakage_deck_steers_each_stored_value():
    states = latch.leakage_states(BIT)
    deck = latch.leakage_deck(bit_circuit(), "bit.spice", TT, BIT, states)
    assert ".nodeset v(xdut.A)={stored} v(xdut.B)={3.3-stored}" in deck
    assert deck.count("op\n") == 6
    assert "let leak_5 = -(3.3 * i(vVDD) + 3.3 * i(vWL) + 3.3 * i(vBL) + 0 * i(vBL_N))" in deck


def leakage_log(outputs, leaks):
    lines = [f"leak_{k} = {value:.4e}" for k, value in enumerate(leaks)]
    lines += [f"out_{k} = {value:.4e}" for k, value in enumerate(outputs)]
    return "\n".join(lines) + "\n"


def test_leakage_values_are_read():
    states = latch.leakage_states(BIT)
    outputs = [state["Q"] * VDD for state in states]
    leaks = [1e-12 * (k + 1) for k in range(6)]
    values = latch.leakage_values(leakage_log(outputs, leaks), states, BIT, VDD, "probe")
    assert values == {k: pytest.approx(leak) for k, leak in enumerate(leaks)}


def test_state_that_did_not_hold_fails():
    states = latch.leakage_states(BIT)
    outputs = [state["Q"] * VDD for state in states]
    outputs[2] = VDD - outputs[2]
    with pytest.raises(latch.SearchError, match="state 2"):
        latch.leakage_values(leakage_log(outputs, [1e-12] * 6), states, BIT, VDD, "probe")


@pytest.mark.parametrize("leak", [0.0, -1e-15])
def test_leakage_that_is_not_positive_fails(leak):
    states = latch.leakage_states(BIT)
    outputs = [state["Q"] * VDD for state in states]
    with pytest.raises(ngspice.SpiceError, match="not positive"):
        latch.leakage_values(leakage_log(outputs, [1e-12] * 5 + [leak]), states, BIT, VDD, "probe")


def test_missing_leakage_print_fails():
    states = latch.leakage_states(BIT)
    text = leakage_log([state["Q"] * VDD for state in states], [1e-12] * 6).replace("leak_3", "leak_x")
    with pytest.raises(ngspice.SpiceError, match="leak_3"):
        latch.leakage_values(text, states, BIT, VDD, "probe")


def test_latch_leakage_is_keyed_by_condition(tmp_path, monkeypatch):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "vl_stbit_1.spice").write_text("* stand-in\n")
    states = latch.leakage_states(BIT)
    log = leakage_log([state["Q"] * VDD for state in states], [1e-12 * (k + 1) for k in range(6)])
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: log)
    leakage = run.run_latch_leakage(tmp_path, "vl_stbit_1", TT)
    assert leakage["!BL&BL_N&!Q&!WL"] == pytest.approx(1.0)
    assert leakage["BL&!BL_N&Q&WL"] == pytest.approx(6.0)


# assembly of a latch's results

def test_latch_jobs_fill_every_table_and_capacitance():
    logic = cells.logic("vl_stbit_1")
    jobs = run.latch_jobs("vl_stbit_1", TT, logic)
    assert len(jobs) == 1 + 4 + 4 + 1
    result = run.Result()
    for label, function, args, store in jobs:
        if function is run.run_latch_leakage:
            store(result, {"!BL&BL_N&!Q&!WL": 1.0})
        elif function is run.run_latch_pulse:
            store(result, [0.1e-9, 0.2e-9, 0.9e-9])
        elif function is run.run_latch_transition:
            related, output_rises = args[2], args[3]
            charges = {}
            if related == "WL":
                # BL rises with a rising output, so the old value was 0
                charges = {"WL": (-(3.2e-15 if output_rises else 3.4e-15) * VDD, False),
                           "BL": ((1 if output_rises else -1) * 1e-15 * VDD, output_rises),
                           "BL_N": ((-1 if output_rises else 1) * 2e-15 * VDD, not output_rises)}
            store(result, (fake_grid(150, 40, 300), charges))
        else:
            kind, data_rises = args[2], args[3]
            store(result, constraint_grid(100 if kind == "setup" else -100))
    result.settle_capacitance(VDD)
    print(result.capacitance)
    assert sorted(result.tables) == ["BL", "WL"]
    assert all(sorted(entry) == ["fall", "rise", "vdd"] for entry in result.tables.values())
    assert sorted(result.constraints) == [("hold", "fall"), ("hold", "rise"), ("setup", "fall"), ("setup", "rise")]
    assert result.pulse == [0.1e-9, 0.2e-9, 0.9e-9]
    # WL falls in both enable runs, and its capacitance is the mean of the two, whatever their order
    assert result.capacitance["WL"] == (pytest.approx(0.003), pytest.approx(0.0033))
    assert result.capacitance["BL"] == (pytest.approx(0.001), pytest.approx(0.001))
    assert result.capacitance["BL_N"] == (pytest.approx(0.002), pytest.approx(0.002))


def test_latch_without_capacitance_is_refused():
    result = fake_latch_result()
    del result.capacitance["BL_N"]
    with pytest.raises(ValueError, match="BL_N"):
        run.cell_lines("vl_stbit_1", TT, result)


# Liberty and Verilog of a latch

def fake_grid(delay, slew, energy):
    return [[Edge(delay * (1 + i + j) * 1e-12, slew * 1e-12, 3e-15 * VDD, energy * 1e-15)
             for j in range(7)] for i in range(7)]


def constraint_grid(value_ps):
    return [[(value_ps + 10 * i + 20 * j) * 1e-12 for j in range(3)] for i in range(3)]


def fake_latch_result():
    result = run.Result()
    result.leakage = {liberty.when_text(state): 1.0 + k for k, state in enumerate(latch.leakage_states(BIT))}
    result.capacitance = {"WL": (0.0034, 0.0033), "BL": (0.0011, 0.0012), "BL_N": (0.0013, 0.0010)}
    result.tables = {"WL": {"vdd": VDD, "rise": fake_grid(150, 40, 300), "fall": fake_grid(220, 45, 280)},
                     "BL": {"vdd": VDD, "rise": fake_grid(160, 41, 290), "fall": fake_grid(230, 46, 270)}}
    # setup rise above fall, hold fall above rise, so each pick of the larger is seen
    result.constraints = {("setup", "rise"): constraint_grid(170), ("setup", "fall"): constraint_grid(150),
                          ("hold", "rise"): constraint_grid(-240), ("hold", "fall"): constraint_grid(-160)}
    result.pulse = [0.09e-9, 0.12e-9, 0.8e-9]
    return result


def latch_library(tmp_path):
    body = liberty.latch_cell("vl_stbit_1", 40.0, cells.logic("vl_stbit_1"), bit_circuit(), fake_latch_result())
    path = tmp_path / "latch_tt.lib"
    path.write_text(liberty.library("latch_tt", TT, [("vl_stbit_1", body, 1)], constraints=True))
    return path


def test_latch_liberty_reads_back(tmp_path):
    text = latch_library(tmp_path).read_text()
    library = parse_liberty(text)
    cell = library.get_group("cell", "vl_stbit_1")
    group = cell.get_groups("latch")[0]
    assert [str(arg) for arg in group.args] == ["IQ", "IQN"]
    assert group["enable"].value == "WL" and group["data_in"].value == "BL"
    assert cell.get_group("pin", "Q")["function"].value == "IQ"
    assert cell.get_group("pin", "WL")["clock"] == "true"
    assert float(cell.get_group("pin", "BL_N")["capacitance"]) == pytest.approx(0.00115)
    assert len(cell.get_groups("leakage_power")) == 6

    timings = {str(timing["related_pin"]).strip('"'): timing
               for timing in cell.get_group("pin", "Q").get_groups("timing")}
    assert timings["WL"]["timing_type"] == "rising_edge" and timings["WL"]["timing_sense"] == "non_unate"
    assert timings["BL"]["timing_type"] == "combinational" and timings["BL"]["timing_sense"] == "positive_unate"
    assert timings["WL"].get_group("cell_fall").get_array("values")[0][0] == pytest.approx(0.220)

    checks = {str(timing["timing_type"]): timing for timing in cell.get_group("pin", "BL").get_groups("timing")}
    assert sorted(checks) == ["hold_falling", "setup_falling"]
    assert all(str(timing["related_pin"]).strip('"') == "WL" for timing in checks.values())
    hold = checks["hold_falling"].get_group("rise_constraint").get_array("values")
    assert hold.shape == (3, 3)
    assert hold[0][0] == pytest.approx(-0.240) and hold[1][2] == pytest.approx(-0.190)
    assert "lu_table_template (constraint_3x3)" in text
    assert 'index_1 ("0.02, 0.2, 1.6");' in text


def test_complement_takes_the_data_tables_of_the_other_edge(tmp_path):
    cell = parse_liberty(latch_library(tmp_path).read_text()).get_group("cell", "vl_stbit_1")

    def checks(pin):
        return {str(timing["timing_type"]): timing for timing in cell.get_group("pin", pin).get_groups("timing")}

    data, complement = checks("BL"), checks("BL_N")
    assert sorted(complement) == ["hold_falling", "setup_falling"]
    for kind, timing in complement.items():
        assert str(timing["related_pin"]).strip('"') == "WL"
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            mine = timing.get_group(f"{edge}_constraint").get_array("values")
            theirs = data[kind].get_group(f"{other}_constraint").get_array("values")
            print(kind, edge, mine[1][1], theirs[1][1])
            assert numpy.array_equal(mine, theirs)
            # rise and fall differ, so an edge left unswapped is seen
            assert not numpy.array_equal(mine, data[kind].get_group(f"{edge}_constraint").get_array("values"))


def test_latch_without_complement_constrains_only_its_data(tmp_path):
    circuit, logic = plain_latch()
    result = fake_latch_result()
    result.capacitance = {"WE": (0.0034, 0.0033), "D": (0.0011, 0.0012)}
    result.tables = {"WE": result.tables["WL"], "D": result.tables["BL"]}
    result.leakage = {liberty.when_text(state): 1.0 for state in latch.leakage_states(logic.latch)}
    text = "\n".join(liberty.latch_cell("probe_welatch", 40.0, logic, circuit, result))
    assert text.count("timing_type : setup_falling;") == 1
    assert text.count("timing_type : hold_falling;") == 1


def test_library_without_latch_has_no_constraint_template(tmp_path):
    body = liberty.physical_cell("vl_fill_1", 3.6288, "fill")
    assert "constraint_3x3" not in liberty.library("fill_tt", TT, [("vl_fill_1", body, None)])


def test_opensta_reads_the_latch_liberty(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    path = latch_library(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "puts \"read [get_name [get_lib_cells latch_tt/vl_stbit_1]]\"\nexit\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "read vl_stbit_1" in result.stdout
    assert "Warning" not in result.stdout + result.stderr
    assert "Error" not in result.stdout + result.stderr


def test_latch_verilog(tmp_path):
    library = verilog.read_library(latch_library(tmp_path))
    lines = verilog.module("vl_stbit_1", library, ["WL", "BL", "BL_N", "Q"])
    text = "\n".join(lines)
    print(text)
    i, j = verilog.DELAY_POINT
    scale = 1 + i + j
    assert "  reg IQ;\n  always @*\n    if (WL) IQ = BL;\n  assign Q = IQ;" in text
    assert "  input BL_N;" in text
    assert f"(posedge WL => (Q +: BL)) = ({150 * scale}, {220 * scale});" in text
    assert f"(BL => Q) = ({160 * scale}, {230 * scale});" in text
    # each data edge takes its own table at the middle point, and BL_N those of the other BL edge
    assert "    $setuphold(negedge WL, posedge BL, 200, -210, notifier);" in lines
    assert "    $setuphold(negedge WL, negedge BL, 180, -130, notifier);" in lines
    assert "    $setuphold(negedge WL, posedge BL_N, 180, -130, notifier);" in lines
    assert "    $setuphold(negedge WL, negedge BL_N, 200, -210, notifier);" in lines
    assert "0.2 ns data slew and 0.2 ns WL slew" in lines[1]


def test_latch_verilog_without_hold_fails(tmp_path):
    path = latch_library(tmp_path)
    text = path.read_text()
    middle = text.index("timing_type : hold_falling;")
    start = text.rindex("\n      timing () {", 0, middle)
    end = text.index("\n      }\n", text.index("fall_constraint", middle)) + len("\n      }")
    path.write_text(text[:start] + text[end:])
    with pytest.raises(ValueError, match="both setup and hold"):
        verilog.module("vl_stbit_1", verilog.read_library(path), ["WL", "BL", "BL_N", "Q"])


def test_unmapped_timing_type_fails(tmp_path):
    path = latch_library(tmp_path)
    path.write_text(path.read_text().replace("timing_type : rising_edge;", "timing_type : three_state_enable;"))
    with pytest.raises(ValueError, match="three_state_enable"):
        verilog.module("vl_stbit_1", verilog.read_library(path), ["WL", "BL", "BL_N", "Q"])


def welatch_result():
    """Results of vl_welatch_1 as the jobs store them, with charges only on D and WE."""
    logic = cells.logic("vl_welatch_1")
    result = run.Result()
    for label, function, args, store in run.latch_jobs("vl_welatch_1", TT, logic):
        if function is run.run_latch_leakage:
            store(result, {liberty.when_text(state): 5.0 + k
                           for k, state in enumerate(latch.leakage_states(logic.latch))})
        elif function is run.run_latch_pulse:
            store(result, [0.39e-9, 0.38e-9, 0.43e-9])
        elif function is run.run_latch_transition:
            related, output_rises = args[2], args[3]
            charges = {}
            if related == "WE":
                charges = {"WE": (-11e-15 * VDD, False), "D": ((1 if output_rises else -1) * 7e-15 * VDD, output_rises)}
            store(result, (fake_grid(300, 40, 500), charges))
        else:
            kind = args[2]
            store(result, constraint_grid(400 if kind == "setup" else -200))
    result.settle_capacitance(VDD)
    return result


def test_welatch_liberty_and_verilog_name_its_own_pins(tmp_path):
    from vigillatch.cells import welatch_1
    result = welatch_result()
    print(result.capacitance)
    assert sorted(result.capacitance) == ["D", "WE"]
    assert result.capacitance["D"] == (pytest.approx(0.007), pytest.approx(0.007))

    body = liberty.latch_cell("vl_welatch_1", 100.0, cells.logic("vl_welatch_1"), welatch_1.circuit(), result)
    path = tmp_path / "welatch_tt.lib"
    path.write_text(liberty.library("welatch_tt", TT, [("vl_welatch_1", body, 1)], constraints=True))
    cell = parse_liberty(path.read_text()).get_group("cell", "vl_welatch_1")
    group = cell.get_groups("latch")[0]
    assert group["enable"].value == "WE" and group["data_in"].value == "D"
    assert cell.get_group("pin", "WE")["clock"] == "true"
    checks = {str(timing["timing_type"]) for timing in cell.get_group("pin", "D").get_groups("timing")}
    assert checks == {"setup_falling", "hold_falling"}
    whens = {str(group["when"]).strip('"') for group in cell.get_groups("leakage_power")}
    assert whens == {"!D&!Q&!WE", "!D&Q&!WE", "D&!Q&!WE", "D&Q&!WE", "!D&!Q&WE", "D&Q&WE"}

    lines = verilog.module("vl_welatch_1", verilog.read_library(path), ["D", "WE", "Q"])
    text = "\n".join(lines)
    print(text)
    assert "  reg IQ;\n  always @*\n    if (WE) IQ = D;\n  assign Q = IQ;" in text
    assert "(posedge WE => (Q +: D))" in text and "(D => Q)" in text
    assert "$setuphold(negedge WE, posedge D, 430, -170, notifier);" in text
    assert "$setuphold(negedge WE, negedge D, 430, -170, notifier);" in text
    assert "$width(posedge WE, 380, 0, notifier);" in text
    assert "  always @(negedge WE)\n    if ($realtime - opened < 380 || $realtime < settled) IQ = 1'bx;" in text


@pytest.mark.parametrize("order", [(3.2e-15, 3.4e-15), (3.4e-15, 3.2e-15)])
def test_capacitance_is_the_mean_of_every_charge(order):
    result = run.Result()
    for charge in order:
        result.add_charge("WL", -charge * VDD, False)
    result.add_charge("WL", 3e-15 * VDD, True)
    result.settle_capacitance(VDD)
    assert result.capacitance["WL"] == (pytest.approx(0.003), pytest.approx(0.0033))


def test_netlist_that_changes_during_characterisation_stops_it(tmp_path, monkeypatch):
    (tmp_path / "extracted").mkdir()
    netlist = tmp_path / "extracted" / "vl_inv_1.spice"
    netlist.write_text("* first\n")

    def characterise(names, corner_list, build, jobs):
        netlist.write_text("* second\n")
        return {}
    monkeypatch.setattr(run, "characterise", characterise)
    with pytest.raises(RuntimeError, match="vl_inv_1 changed"):
        run.main(["--build", str(tmp_path), "--cells", "vl_inv_1", "vl_fill_1"])


# enable pulse width

def test_wide_pulse_is_a_trapezoid_between_its_half_points():
    shape = latch.pulse_shape(0.2, 0.5e-9)
    rise = 0.2e-9 / tables.RAMP_SHARE
    assert [level for _, level in shape] == [0.0, 1.0, 1.0, 0.0]
    assert shape[1][0] == pytest.approx(rise)
    # the 50% points of the rise and the fall stand the width apart
    assert (shape[2][0] + rise / 2) - (rise / 2) == pytest.approx(0.5e-9)


def test_narrow_pulse_peaks_where_its_ramps_meet():
    rise = 0.2e-9 / tables.RAMP_SHARE
    shape = latch.pulse_shape(0.2, 0.5 * rise)
    assert shape[1][1] == pytest.approx(0.75)
    assert shape[-1][0] == pytest.approx(1.5 * rise)
    times = [time for time, _ in shape]
    assert times == sorted(times) and len(set(times)) == len(times)


def fake_pulse(boundaries):
    """Pass where the width reaches the boundary of its (slew position, data)."""
    return lambda trials: [width >= boundaries[point] for point, width in trials]


@pytest.mark.parametrize("good, idle", [(100e-12, True), (100.5e-12, False)])
def test_pulse_search_drops_a_data_value_under_the_other(good, idle):
    # the other data fails at 100 ps, so a passing end at or under it cannot set the width
    brackets = {(0, 0): (1e-12, good), (0, 1): (100e-12, 200e-12),
                (1, 0): (1e-12, 300e-12), (1, 1): (1e-12, 250e-12)}
    found = latch.outclassed(brackets)
    print(f"passing end {good * 1e12:.1f} ps: resting {sorted(found)}")
    assert found == ({(0, 0)} if idle else set())


def test_pulse_confirm_takes_values_that_write_both_data():
    boundaries = {(0, 0): 0.10e-9, (0, 1): 0.14e-9}
    latch.confirm_pulse(fake_pulse(boundaries), {0: 0.145e-9}, latch.constraint_slews())


def test_pulse_confirm_refuses_a_value_that_fails():
    boundaries = {(0, 0): 0.10e-9, (0, 1): 0.14e-9}
    with pytest.raises(latch.SearchError):
        latch.confirm_pulse(fake_pulse(boundaries), {0: 0.139e-9}, latch.constraint_slews())


def test_pulse_confirm_refuses_a_value_far_above_the_boundary():
    # twice the boundary still writes both values 30% short
    boundaries = {(0, 0): 0.10e-9, (0, 1): 0.14e-9}
    with pytest.raises(latch.SearchError):
        latch.confirm_pulse(fake_pulse(boundaries), {0: 0.28e-9}, latch.constraint_slews())


def test_pulse_group_needs_a_width_per_slew():
    with pytest.raises(ValueError):
        liberty.pulse_group("WL", [0.1e-9, 0.2e-9])


def test_latch_liberty_and_verilog_carry_the_pulse_width(tmp_path):
    path = latch_library(tmp_path)
    text = path.read_text()
    assert "timing_type : min_pulse_width;" in text
    assert 'values ("0.09, 0.12, 0.8");' in text
    library = verilog.read_library(path)
    lines = verilog.module("vl_stbit_1", library, ["WL", "BL", "BL_N", "Q"])
    print("\n".join(lines))
    assert "    $width(posedge WL, 120, 0, notifier);" in lines


def test_pulse_deck_runs_each_trial_and_loads_by_drive(tmp_path):
    netlist = tmp_path / "bit.spice"
    netlist.write_text("* probe\n")
    trials = [(0.02, 0.2e-9), (1.6, 0.5e-9)]
    text = latch.pulse_deck(bit_circuit(), netlist, TT, BIT, 1, 4, trials)
    print(text)
    assert text.count("\ntran ") == len(trials) and "reset" not in text
    assert "print end_0 start_0" in text and "print end_1 start_1" in text
    assert f"cload Q 0 {tables.loads(4)[0] * 1e-12:.6g}" in text

    # the bit holds 0 with BL already at 1, and each pulse starts at START from a low WL
    assert ".nodeset v(xdut.A)=0 v(xdut.B)=3.3\n" in text
    assert "vBL BL 0 pwl(0 3.3 5e-11 3.3)" in text and "vBL_N BL_N 0 pwl(0 0 5e-11 0)" in text
    rise = latch.ramp(0.02)
    assert (f"alter @vWL[pwl] = [ 0 0 5e-11 0 {5e-11 + rise:.9g} 3.3 {5e-11 + 0.2e-9:.9g} 3.3 "
            f"{5e-11 + 0.2e-9 + rise:.9g} 0 ]") in text


def test_pulse_run_that_does_not_start_at_the_other_value_fails(tmp_path, monkeypatch):
    # Q starts at the written value, so the nodeset did not hold the other one
    def fake_run(deck, folder):
        count = deck.count("\ntran ")
        return "".join(f"end_{k} = 3.3\nstart_{k} = 3.3\n" for k in range(count))
    monkeypatch.setattr(ngspice, "run", fake_run)
    with pytest.raises(latch.SearchError, match="starts with Q at 3.3 V, not holding 0"):
        latch.run_pulse(tmp_path, TT, bit_circuit(), "bit.spice", BIT, 1)
