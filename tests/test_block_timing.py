# rf4x4 timing report

import pytest

from tests.cases import block_timing_cases as cases
from vigillatch import blocktiming
from vigillatch.blocktiming import TimingError


def parse(text=cases.REPORT):
    print(f"parsing {len(text.splitlines())} report lines")
    return blocktiming.parse(text)


def corners(text=cases.REPORT):
    """The canned tt report standing in for all three corners."""
    result = []
    for name in blocktiming.CORNERS:
        corner = parse(text)
        corner.name = name
        result.append(corner)
    return result


def find(corner, check, endpoint, edge=None):
    found = [path for path in corner.paths if path.check == check and path.endpoint == endpoint
             and (edge is None or path.edge == edge)]
    assert len(found) == 1
    return found[0]


# Read each figure

def test_corner_and_clocks_are_read():
    corner = parse()
    assert (corner.name, corner.library) == ("tt", "vigillatch_tt_3p30V_25C.lib")
    assert corner.clocks == {name: (100.0, 0.0, 2.0) for name in ("WE0", "WE1", "WL0", "WL1")}


def test_latch_setup_adds_back_the_borrow_left():
    corner = parse()
    assert find(corner, "setup", "word0_bit0/D", "rise").slack == pytest.approx(1.001 + 1.609)
    assert find(corner, "setup", "word0_bit0/D", "fall").slack == pytest.approx(1.001 + 1.589)
    assert find(corner, "setup", "word2_bit0/BL", "rise").slack == pytest.approx(0.858 + 1.768)


def test_borrowing_latch_setup_is_slack_to_the_falling_edge():
    text = cases.replace_nth(cases.REPORT, "actual time borrow                      0.000",
                             "actual time borrow                      0.500", 0)
    text = cases.replace_nth(text, "1.001   slack (MET)", "0.000   slack (MET)", 0)
    assert find(parse(text), "setup", "word0_bit0/D", "rise").slack == pytest.approx(1.109)


def test_plain_setup_and_hold_are_taken_as_reported():
    corner = parse()
    assert find(corner, "setup", "word2_bit0/BL_N", "rise").slack == pytest.approx(2.647)
    assert find(corner, "hold", "word0_bit0/D").slack == pytest.approx(1.202)
    assert find(corner, "hold", "word0_bit0/D").startpoint == "D[0]"


def test_input_times_are_read():
    corner = parse()
    assert find(corner, "setup", "word0_bit0/D", "rise").input_time == pytest.approx(-1.0)
    assert find(corner, "hold", "word0_bit0/D").input_time == pytest.approx(3.0)


def test_pulse_widths_are_read():
    pulses = {pulse.pin: pulse for pulse in parse().pulses}
    assert len(pulses) == 5
    pulse = pulses["word2_bit0/WL"]
    assert (pulse.clock, pulse.required, pulse.actual, pulse.slack) == ("WL0", 0.281, 2.0, 1.719)


def test_unconstrained_outputs_and_warnings_are_read():
    corner = parse()
    assert len(corner.unconstrained) == 18
    assert "Q[15]" in corner.unconstrained and "VSS" in corner.unconstrained
    assert corner.warnings == ["Warning: There are 18 unconstrained endpoints."]


# Pick the worst in either order

@pytest.mark.parametrize("index, edge", [(0, "rise"), (1, "fall")])
def test_worst_setup_in_either_order(index, edge):
    text = cases.replace_nth(cases.REPORT, "1.001   slack (MET)", "0.901   slack (MET)", index)
    worst = parse(text).worst("setup", "WE0")
    assert worst.edge == edge
    assert worst.slack == pytest.approx(0.901 + (1.609 if edge == "rise" else 1.589))


@pytest.mark.parametrize("index, endpoint", [(0, "word2_bit0/BL_N"), (1, "word2_bit0/BL")])
def test_worst_hold_in_either_order(index, endpoint):
    slacks = ["1.308   slack (MET)", "1.349   slack (MET)"]
    text = cases.replace_nth(cases.REPORT, slacks[index], "1.100   slack (MET)", 0)
    worst = parse(text).worst("hold", "WL0")
    assert (worst.endpoint, worst.slack) == (endpoint, 1.1)


@pytest.mark.parametrize("pin", ["word0_bit0/WE", "word0_bit1/WE"])
def test_worst_pulse_in_either_order(pin):
    index = ["word0_bit0/WE", "word0_bit1/WE"].index(pin)
    text = cases.replace_nth(cases.REPORT, "1.621   slack (MET)", "1.500   slack (MET)", index)
    worst = parse(text).worst_pulse("WE0")
    assert (worst.pin, worst.slack) == (pin, 1.5)


# List failing paths without failing

def test_slack_just_below_zero_is_listed():
    text = cases.replace_nth(cases.REPORT, "1.202   slack (MET)", "-0.001   slack (VIOLATED)", 0)
    failing, report = blocktiming.write_timing(corners(text))
    assert [entry[:4] for entry in failing] == [(name, "hold", "word0_bit0/D", "fall")
                                                for name in blocktiming.CORNERS]
    assert "| tt | hold | word0_bit0/D | fall | -0.001 |" in report


def test_zero_slack_is_not_listed():
    text = cases.replace_nth(cases.REPORT, "1.202   slack (MET)", "0.000   slack (MET)", 0)
    failing, report = blocktiming.write_timing(corners(text))
    assert failing == []
    assert "No path fails at any corner." in report


def test_report_says_it_is_generated():
    _, report = blocktiming.write_timing(corners())
    assert report.startswith("<!-- rf4x4_timing: written by vigillatch.blocktiming")
    assert "| D valid before the falling enable | 3.0 ns |" in report
    assert "| D held after the falling enable | 1.0 ns |" in report


# Fail on missing or garbled input

@pytest.mark.parametrize("section", ["clocks", "hold WE1 1", "pulse", "unconstrained", "end"])
def test_missing_section_fails(section):
    text = cases.replace_once(cases.REPORT, f"rf4x4 sta: section {section}\n", "")
    with pytest.raises(TimingError):
        parse(text)


def test_garbled_slack_fails():
    text = cases.replace_nth(cases.REPORT, "1.202   slack (MET)", "1.2O2   slack (MET)", 0)
    with pytest.raises(TimingError, match="slack"):
        parse(text)


def test_missing_borrow_fails():
    text = cases.replace_nth(cases.REPORT, "max time borrow                         1.609\n", "", 0)
    with pytest.raises(TimingError, match="max borrow"):
        parse(text)


def test_missing_path_fails():
    text = cases.replace_once(cases.REPORT, "rf4x4 sta: section setup WE0 1",
                              "rf4x4 sta: section setup WE0 2")
    with pytest.raises(TimingError, match="expected 4"):
        parse(text)


def test_missing_pulse_of_an_enable_fails():
    paths, pulses = cases.REPORT.split("rf4x4 sta: section pulse")
    text = paths + "rf4x4 sta: section pulse" + pulses.replace("clock WL1 (", "clock WL0 (")
    with pytest.raises(TimingError, match="WL1"):
        parse(text)


def test_unconstrained_data_pin_fails():
    text = cases.replace_once(cases.REPORT, "There are 18 unconstrained", "There are 19 unconstrained")
    text = cases.replace_once(text, "  VSS\n", "  VSS\n  word2_bit1/BL_N\n")
    with pytest.raises(TimingError, match="word2_bit1/BL_N"):
        parse(text)


def test_miscounted_unconstrained_list_fails():
    text = cases.replace_once(cases.REPORT, "There are 18 unconstrained", "There are 17 unconstrained")
    with pytest.raises(TimingError, match="unconstrained"):
        parse(text)


def test_error_line_fails():
    text = cases.replace_once(cases.REPORT, "rf4x4 sta: section clocks\n",
                              "Error: sta.tcl, 29 read_spef failed\nrf4x4 sta: section clocks\n")
    with pytest.raises(TimingError, match="read_spef"):
        parse(text)


def test_empty_report_fails():
    with pytest.raises(TimingError):
        parse("")


def test_missing_corner_fails():
    with pytest.raises(TimingError, match="ff"):
        blocktiming.write_timing(corners()[:2])


def test_failing_sta_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocktiming, "SCRIPT", tmp_path / "missing.tcl")
    monkeypatch.setattr(blocktiming, "LOGS", tmp_path)
    with pytest.raises(TimingError, match="OpenSTA"):
        blocktiming.run("tt")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(blocktiming, "LOGS", tmp_path)
    with pytest.raises(TimingError, match="did not run"):
        blocktiming.run("tt")


# Check one figure by hand

def bilinear(slews, table, first, second):
    """Liberty table lookup, interpolated in both indexes."""
    row = 0 if first <= slews[1] else 1
    column = 0 if second <= slews[1] else 1
    along = (first - slews[row]) / (slews[row + 1] - slews[row])
    across = (second - slews[column]) / (slews[column + 1] - slews[column])
    low = table[row][column] + across * (table[row][column + 1] - table[row][column])
    high = table[row + 1][column] + across * (table[row + 1][column + 1] - table[row + 1][column])
    return low + along * (high - low)


def test_welatch_setup_slack_by_hand():
    setup = bilinear(cases.SETUP_SLEWS, cases.SETUP_FALL, cases.D_SLEW, cases.WE_SLEW)
    by_hand = cases.WE_FALL - setup - cases.D_ARRIVAL
    print(f"setup {setup:.4f} ns, slack by hand {by_hand:.4f} ns")
    assert setup == pytest.approx(0.4112, abs=0.0005)
    reported = find(parse(), "setup", "word0_bit0/D", "fall").slack
    assert reported == pytest.approx(by_hand, abs=0.002)
