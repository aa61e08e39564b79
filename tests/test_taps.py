# Tap spacing checker

import pytest

from vigillatch import taps

LEF = """MACRO vl_tap_1
  CLASS CORE ;
  SIZE 1.920 BY 7.560 ;
END vl_tap_1
"""


def block(gaps, row_width=None, extra="", row_line=None):
    """A one-row DEF with taps at both ends and the given gaps (um) between them."""
    x = 4800
    components = []
    for index, gap in enumerate([None] + list(gaps)):
        if gap is not None:
            x += 1920 + round(gap * 1000)
        components.append(f"    - tap_{index} vl_tap_1 + FIXED ( {x} 7560 ) N ;")
    components.append("    - bit_0 vl_stbit_1 + PLACED ( 7200 7560 ) N ;")
    right = x + 1920 if row_width is None else 4800 + row_width
    sites = (right - 4800) // 5
    row = row_line or f"ROW ROW_0 HvCoreSite 4800 7560 N DO {sites} BY 1 STEP 5 0 ;"
    return "\n".join([
        "VERSION 5.8 ;",
        "DESIGN rf ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        row,
        f"COMPONENTS {len(components)} ;",
        *components,
        extra,
        "END COMPONENTS",
        "END DESIGN",
    ]) + "\n"


def run(tmp_path, text, lef=LEF):
    def_path = tmp_path / "block.def"
    lef_path = tmp_path / "tap.lef"
    def_path.write_text(text)
    lef_path.write_text(lef)
    print(f"checking {def_path}")
    return taps.check(def_path, lef_path, limit=15.0)


def test_gap_at_the_limit_passes(tmp_path):
    widest, problems = run(tmp_path, block([15.0, 12.0]))
    assert problems == []
    assert widest["ROW_0"] == pytest.approx(15.0)


def test_gap_just_past_the_limit_fails(tmp_path):
    widest, problems = run(tmp_path, block([12.0, 15.005]))
    assert widest["ROW_0"] == pytest.approx(15.005)
    assert any("more than 15.0" in problem for problem in problems)


@pytest.mark.parametrize("gaps", [[10.0, 14.5], [14.5, 10.0]])
def test_widest_gap_is_taken_in_either_order(tmp_path, gaps):
    widest, problems = run(tmp_path, block(gaps))
    assert problems == []
    assert widest["ROW_0"] == pytest.approx(14.5)


@pytest.mark.parametrize("gaps", [[10.0, 16.0], [16.0, 10.0]])
def test_one_wide_gap_fails_in_either_order(tmp_path, gaps):
    widest, problems = run(tmp_path, block(gaps))
    assert widest["ROW_0"] == pytest.approx(16.0)
    assert len(problems) == 1


def test_row_without_a_tap_at_its_right_end_fails(tmp_path):
    _, problems = run(tmp_path, block([14.0], row_width=40000))
    assert problems == ["row ROW_0 has no tap at its right end"]


def test_tap_off_every_row_fails(tmp_path):
    extra = "    - tap_9 vl_tap_1 + FIXED ( 4800 30240 ) N ;"
    _, problems = run(tmp_path, block([14.0], extra=extra))
    assert problems == ["tap tap_9 at (4800, 30240) stands on no row"]


def test_missing_def_fails(tmp_path):
    (tmp_path / "tap.lef").write_text(LEF)
    with pytest.raises(taps.TapError):
        taps.check(tmp_path / "absent.def", tmp_path / "tap.lef")


def test_garbled_row_fails(tmp_path):
    with pytest.raises(taps.TapError, match="unread row"):
        run(tmp_path, block([14.0], row_line="ROW ROW_0 HvCoreSite 4800 N DO 10 ;"))


def test_unplaced_tap_fails(tmp_path):
    with pytest.raises(taps.TapError, match="not placed"):
        run(tmp_path, block([14.0], extra="    - tap_9 vl_tap_1 ;"))


def test_lef_without_the_tap_fails(tmp_path):
    with pytest.raises(taps.TapError, match="no macro"):
        run(tmp_path, block([14.0]), lef="MACRO other\n  SIZE 1 BY 1 ;\nEND other\n")


def test_command_fails_on_a_wide_gap(tmp_path):
    (tmp_path / "block.def").write_text(block([15.5]))
    (tmp_path / "tap.lef").write_text(LEF)
    code = taps.main([str(tmp_path / "block.def"), "--lef", str(tmp_path / "tap.lef"), "--limit", "15"])
    assert code == 1
