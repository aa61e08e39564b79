# Metal2 tracks over the pins of every cell LEF

import pathlib

import pytest

from vigillatch import row
from vigillatch.layout import lef

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMMITTED = sorted(path for path in (ROOT / "lef").glob("vl_*.lef") if path.name != "vl_site.lef")
WIDE, TALL = row.VIA1_PAD


def macro(*pins, width=1.44):
    """A one-macro LEF whose signal pins carry the given Metal1 rectangles."""
    lines = ["VERSION 5.7 ;", "MACRO probe", "  CLASS CORE ;", f"  SIZE {width:.3f} BY 7.560 ;"]
    for name, boxes in pins:
        lines += [f"  PIN {name}", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in boxes]
        lines += ["    END", f"  END {name}"]
    lines += ["END probe", "END LIBRARY", ""]
    return "\n".join(lines)


def test_committed_lefs_are_all_read():
    names = {path.stem for path in COMMITTED}
    print(sorted(names))
    assert {"vl_inv_1", "vl_stbit_1", "vl_welatch_1", "vl_tap_1"} <= names


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.stem)
def test_every_signal_pin_is_crossed_by_two_tracks(path):
    text = path.read_text()
    width, pins = lef.read_macro(text)
    for name, (use, boxes) in pins.items():
        if use == "SIGNAL":
            print(f"{path.stem} {name}: {lef.crossing_tracks(boxes, width)}")
    assert lef.track_problems(text) == []


def test_two_pads_exactly_fit_and_5nm_short_does_not():
    left, right = 0.24 - TALL / 2, 0.72 + TALL / 2
    fits = macro(("A", [(left, 2.0, right, 2.0 + WIDE)]))
    assert lef.track_problems(fits) == []
    short = macro(("A", [(left, 2.0, right - 0.005, 2.0 + WIDE)]))
    problems = lef.track_problems(short)
    print(problems)
    assert problems == ["pin A is crossed by 1 tracks [0.24], not 2"]
    low = macro(("A", [(left, 2.0, right, 2.0 + WIDE - 0.005)]))
    assert len(lef.track_problems(low)) == 1


def test_pad_may_span_two_touching_rectangles_but_not_a_gap():
    left, right = 0.24 - TALL / 2, 0.72 + TALL / 2
    touching = macro(("A", [(left, 2.0, 0.70, 2.0 + WIDE), (0.70, 2.0, right, 2.0 + WIDE)]))
    assert lef.track_problems(touching) == []
    gap = macro(("A", [(left, 2.0, 0.70, 2.0 + WIDE), (0.705, 2.0, right, 2.0 + WIDE)]))
    assert len(lef.track_problems(gap)) == 1


def test_tracks_are_counted_per_pin_in_either_order():
    one = (0.24 - TALL / 2, 2.0, 0.24 + TALL / 2, 2.0 + WIDE)
    two = (0.24 - TALL / 2, 2.0, 0.72 + TALL / 2, 2.0 + WIDE)
    for order in ((("A", [one]), ("Y", [two])), (("Y", [two]), ("A", [one]))):
        problems = lef.track_problems(macro(*order))
        print(problems)
        assert problems == ["pin A is crossed by 1 tracks [0.24], not 2"]


def test_only_site_centre_tracks_count():
    edges = macro(("A", [(edge - TALL / 2, 2.0, edge + TALL / 2, 2.0 + WIDE) for edge in (0.48, 0.96)]))
    assert lef.track_problems(edges) == ["pin A is crossed by 0 tracks [], not 2"]


def test_supply_pins_are_not_judged():
    text = macro(("A", [(0.135, 2.0, 0.825, 2.3)])).replace(
        "END probe", "  PIN VDD\n    USE POWER ;\n    PORT\n      LAYER Metal1 ;\n"
        "        RECT 0.000 7.340 1.440 7.780 ;\n    END\n  END VDD\nEND probe")
    assert lef.track_problems(text) == []


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("RECT 0.135 2.000 0.825 2.300 ;", "RECT 0.135 2.000 0.825 ;"),
    lambda text: text.replace("RECT 0.135 2.000 0.825 2.300 ;", "RECT 0.135 2.000 0.825 2.3x0 ;"),
    lambda text: text.replace("RECT 0.135 2.000 0.825 2.300 ;", "RECT 0.825 2.000 0.135 2.300 ;"),
    lambda text: text.replace("  SIZE 1.440 BY 7.560 ;\n", ""),
    lambda text: text.replace("MACRO probe", "MACRO probe\nMACRO other"),
    lambda text: text.replace("  END A\n", ""),
    lambda text: "",
], ids=["short rect", "bad number", "inverted rect", "no size", "two macros", "open pin", "empty"])
def test_garbled_lef_fails(garble):
    text = garble(macro(("A", [(0.135, 2.0, 0.825, 2.3)])))
    with pytest.raises(ValueError):
        lef.track_problems(text)


def test_a_pin_of_unknown_use_is_a_problem():
    text = macro(("A", [(0.135, 2.0, 0.825, 2.3)])).replace("USE SIGNAL", "USE CLOCKX")
    assert lef.track_problems(text) == ["pin A has use 'CLOCKX', not SIGNAL, POWER or GROUND"]
