# rf4x4 timing reports

import pathlib

REPORT = (pathlib.Path(__file__).parent / "rf4x4_sta_tt.txt").read_text()

# vl_welatch_1 pin D, setup_falling on WE, fall_constraint of lib/vigillatch_tt_3p30V_25C.lib,
# rows by D transition and columns by WE transition (ns)
SETUP_SLEWS = (0.02, 0.2, 1.6)
SETUP_FALL = ((0.402416, 0.352344, 0.203507),
              (0.462286, 0.411195, 0.257336),
              (0.835053, 0.786082, 0.605616))

# word0_bit0 at tt, read off the canned paths: D falls at -0.999 ns with 0.202 ns at the pin,
# and WE falls at the pin at 2.002 ns with 0.205 ns
D_ARRIVAL = -0.999
D_SLEW = 0.202
WE_FALL = 2.002
WE_SLEW = 0.205


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def replace_nth(text, old, new, index):
    """text with the index-th occurrence of old replaced."""
    parts = text.split(old)
    assert len(parts) > index + 1, old
    return old.join(parts[:index + 1]) + new + old.join(parts[index + 1:])
