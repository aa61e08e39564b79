# Strike bench

import math

import pytest

from cases import strike_cases as cases
from vigillatch import ngspice
from vigillatch.benches import strike

VDD = cases.VDD
BIT = cases.BIT
BAND = strike.LEVEL * VDD
HIGH_DOWN = strike.Strike("a", 1, "down")
WHERE = "test"


def met(changes, state=1):
    held = cases.held(state)
    after = cases.after(state)
    after.update(changes)
    return strike.upset(held, after, strike.Strike("a", state, "down"), BIT, VDD)


# upset conditions

def test_held_state_is_no_upset():
    assert met({}) == set()
    assert met({}, state=0) == set()


@pytest.mark.parametrize("state", [1, 0])
def test_output_just_inside_and_past_its_band(state):
    toward = -1 if state else 1
    assert met({"q": state * VDD + toward * BAND * 0.99}, state) == set()
    assert met({"q": state * VDD + toward * BAND * 1.01}, state) == {"output"}


@pytest.mark.parametrize("net", ["a", "xa"])
def test_storage_node_just_inside_and_past_its_band(net):
    level = cases.held()[net]
    assert "level" not in met({net: level - BAND * 0.99})
    assert "level" in met({net: level - BAND * 1.01})
    assert "level" in met({net: level + BAND * 1.01})


def test_a_net_outside_the_storage_nodes_is_not_held_to_its_level():
    bit = strike.Target(("a", "b"), ("a", "b"), BIT.hold, "Q")
    after = cases.after()
    after["xa"] = 0.0
    assert strike.upset(cases.held(), after, HIGH_DOWN, bit, VDD) == set()


def test_a_and_b_on_one_side_of_half_the_supply():
    assert "same" not in met({"a": VDD / 2 + 0.01, "b": VDD / 2 - 0.01})
    assert "same" in met({"a": VDD / 2 + 0.01, "b": VDD / 2 + 0.001})
    assert "same" in met({"a": VDD / 2 - 0.01, "b": VDD / 2 - 0.02})


def test_current_just_inside_and_past_ten_times_the_leakage():
    limit = strike.CURRENT_RATIO * cases.LEAKAGE
    assert met({"state_idd": limit * 0.99}) == set()
    assert met({"state_idd": limit * 1.01}) == {"current"}


def test_the_transient_current_is_not_the_state_current():
    assert met({"idd": 1e-3}) == set()


# one search

def follow(rounds, state=1, direction="down"):
    return strike.follow(cases.held(state), rounds, strike.Strike("a", state, direction), BIT, VDD, WHERE)


@pytest.mark.parametrize("threshold", [1.2, 150.0, 1999.0])
def test_search_brackets_the_threshold_to_one_percent(threshold):
    result = follow(cases.search(threshold))
    print(f"threshold {threshold} fC: found {result.charge:.4f} fC")
    assert threshold <= result.charge <= threshold * (1 + strike.RESOLUTION) * 1.0001
    assert "output" in result.conditions


def test_rounds_reach_the_resolution():
    halves = strike.rounds() - 2
    assert (strike.MOST / strike.LEAST) ** (0.5 ** halves) <= 1 + strike.RESOLUTION
    assert (strike.MOST / strike.LEAST) ** (0.5 ** (halves - 1)) > 1 + strike.RESOLUTION


def test_search_that_never_upsets_ends_after_one_round():
    rounds = cases.search(None, extreme=7.5)
    assert len(rounds) == 1
    result = follow(rounds)
    assert result.charge is None and result.extreme == 7.5


def test_search_that_always_upsets_fails():
    with pytest.raises(strike.StrikeError, match="least charge searched"):
        follow(cases.search(0.5))


def test_the_deck_and_the_bench_must_agree():
    rounds = cases.search(150.0)
    charge, upset, ended, after = rounds[4]
    rounds[4] = (charge, not upset, ended, after)
    with pytest.raises(strike.StrikeError, match="the deck judged"):
        follow(rounds)


def test_a_charge_off_the_search_fails():
    rounds = cases.search(150.0)
    charge, upset, ended, after = rounds[3]
    rounds[3] = (charge * 1.001, upset, ended, after)
    with pytest.raises(strike.StrikeError, match="struck"):
        follow(rounds)


def test_a_stalled_transient_fails():
    with pytest.raises(strike.StrikeError, match="stalled"):
        follow(cases.search(150.0, stall=5))


def test_missing_and_extra_rounds_fail():
    rounds = cases.search(150.0)
    with pytest.raises(strike.StrikeError, match="of its"):
        follow(rounds[:-1])
    with pytest.raises(strike.StrikeError, match="after its end"):
        follow(cases.search(None) + cases.search(None))


def test_a_bit_that_does_not_start_in_its_state_fails():
    with pytest.raises(strike.StrikeError, match="a is held at"):
        strike.follow(cases.held(0), cases.search(150.0), HIGH_DOWN, BIT, VDD, WHERE)
    held = cases.held(1)
    held["b"] = VDD / 2
    with pytest.raises(strike.StrikeError, match="b is held at"):
        strike.follow(held, cases.search(150.0), HIGH_DOWN, BIT, VDD, WHERE)


# least charge

def result(net, charge, extreme=0.0):
    return strike.Result(strike.Strike(net, 1, "down"), charge, ("output",), extreme)


@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_smaller_charge_in_either_order(order):
    results = [result("a", 150.0), result("b", 120.0), result("xa", None)][::order]
    plain, outside = strike.least(results, VDD)
    assert plain.strike.net == "b" and outside is None


def test_a_result_outside_the_rails_is_kept_apart():
    results = [result("a", 150.0), result("xa", 90.0, extreme=-strike.OUTSIDE - 0.01)]
    plain, outside = strike.least(results, VDD)
    assert plain.strike.net == "a" and outside.strike.net == "xa"
    lines = strike.report(results, VDD)
    assert "qcrit_fc = 150" in lines and "qcrit_outside_fc = 90" in lines


@pytest.mark.parametrize("extreme, outside", [(-strike.OUTSIDE + 0.01, False), (-strike.OUTSIDE - 0.01, True),
                                              (VDD + strike.OUTSIDE - 0.01, False), (VDD + strike.OUTSIDE + 0.01, True)])
def test_outside_the_rails_just_inside_and_past(extreme, outside):
    assert result("a", 100.0, extreme).outside(VDD) == outside


def test_no_upset_at_all_prints_a_lower_bound():
    lines = strike.report([result("a", None), result("b", None)], VDD)
    assert f"qcrit_fc = {strike.MOST:g}" in lines
    assert any(line.startswith("note:") and "lower bound" in line for line in lines)


# log

def test_log_is_read_back():
    text = cases.log([cases.search(150.0), cases.search(None, state=0)], [1, 0])
    found = strike.read_log(text, 2, cases.NETS, WHERE)
    assert follow(found[0][1]).charge == pytest.approx(150.0, rel=0.011)
    assert strike.follow(*found[1], strike.Strike("a", 0, "up"), BIT, VDD, WHERE).charge is None


def test_a_missing_search_fails():
    text = cases.log([cases.search(150.0)], [1])
    with pytest.raises(strike.StrikeError, match="no held levels"):
        strike.read_log(text, 2, cases.NETS, WHERE)
    with pytest.raises(strike.StrikeError, match="no held levels"):
        strike.read_log("", 1, cases.NETS, WHERE)


@pytest.mark.parametrize("old, new", [(" 2000 upset 1", " 2000 upset x"), (" 2000 upset 1", " 2000 upset 2"),
                                      ("ended 1.12e-08 ", "ended nan "), ("round 1 ", "round 3 ")])
def test_a_garbled_round_line_fails(old, new):
    text = cases.log([cases.search(150.0)], [1])
    assert old in text
    with pytest.raises(strike.StrikeError):
        strike.read_log(text.replace(old, new, 1), 1, cases.NETS, WHERE)


def test_a_short_line_fails():
    text = cases.log([cases.search(150.0)], [1])
    lines = text.splitlines()
    lines[1] = lines[1].rsplit(" ", 1)[0]
    with pytest.raises(strike.StrikeError, match="holds"):
        strike.read_log("\n".join(lines), 1, cases.NETS, WHERE)


# struck nets

BODY = """X0 a b VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 a b VDD VDD sg13_hv_pmos w=2u l=0.45u
X2 xa b VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 Q a VSS VSS sg13_hv_nmos w=1u l=0.45u
Cw0 a b 1f
"""
PORTS = ["WL", "Q", "VDD", "VSS"]


def test_struck_nets_follow_the_labels():
    nets = strike.struck_nets(BODY, PORTS, ["Q", "XA", "A", "VDD"])
    assert list(nets) == ["xa", "a"]
    assert nets["a"] == {"n", "p"} and nets["xa"] == {"n"}
    assert [item.name() for item in strike.strikes(nets)] == [
        "xa down, stored 1", "xa down, stored 0", "a down, stored 1", "a up, stored 1", "a down, stored 0",
        "a up, stored 0"]


def test_an_unlabelled_net_with_a_diffusion_fails():
    with pytest.raises(strike.StrikeError, match="carry no label"):
        strike.struck_nets(BODY, PORTS, ["A"])


def test_a_label_on_no_diffusion_fails():
    with pytest.raises(strike.StrikeError, match="names no internal net"):
        strike.struck_nets(BODY, PORTS, ["A", "XA", "B"])


def test_a_cell_without_labels_strikes_every_internal_diffusion_net():
    assert list(strike.struck_nets(BODY, PORTS)) == ["a", "xa"]


@pytest.mark.parametrize("body, text", [("X0 a b VSS VSS sg13_hv_res w=1u\n", "no MOS"),
                                        ("Cw0 a b 1f\n", "no MOS device"), ("X0 a b\n", "unreadable")])
def test_a_netlist_without_readable_devices_fails(body, text):
    with pytest.raises(strike.StrikeError, match=text):
        strike.diffusions(body)


def test_a_cell_without_a_loop_fails():
    with pytest.raises(strike.StrikeError, match="no storage loop"):
        strike.target("nokit_latch")


def test_bits_hold_their_guard_labels_and_the_kit_latch_its_loop():
    assert strike.target("vl_welatch_1").storage == ("a", "xa", "ya", "b", "xb", "yb", "fb")
    assert strike.target("sg13g2_dlhq_1").storage == ("qint", "qint_b")


def test_a_bit_without_its_layout_fails(tmp_path):
    with pytest.raises(strike.StrikeError, match="no GDS"):
        strike.layout_labels("vl_stbit_1", tmp_path / "vl_stbit_1.gds")


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert strike.main(["vl_stbit_1"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


# charge against a hand calculation

@pytest.mark.parametrize("direction, sign", [("down", -1), ("up", 1)])
def test_strike_moves_a_capacitor_by_charge_over_capacitance(tmp_path, direction, sign):
    charge, capacitance = 50.0, 100e-15         # fC, F
    item = strike.Strike("x", 1, direction)
    deck = "\n".join(["* strike into a capacitor", f".param {strike.strike_param(item)}={strike.peak(charge):.12g}",
                      strike.source_line(item, "n_x", "0"), f"c1 n_x 0 {capacitance:g}", "r1 n_x 0 1e15",
                      ".control", f"tran 1p {strike.CHECK:g} 0 10p",
                      f"meas tran moved find v(n_x) at={strike.START + 10 * strike.FALL:g}", "quit", ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path)
    moved = ngspice.printed(log, ["moved"], tmp_path)["moved"]
    expected = sign * charge * 1e-15 / capacitance * (1 - math.exp(-10))
    print(f"{direction}: {moved:.5f} V against {expected:.5f} V by hand")
    assert moved == pytest.approx(expected, rel=0.005)
