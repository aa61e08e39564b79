# Cell registry

from vigillatch.cells import fill, inv, stbit, tap, welatch
from vigillatch.logic import Logic

CELLS = {
    "vl_inv_1": inv.inv_1,
    "vl_tap_1": tap.tap_1,
    "vl_fill_1": lambda: fill.fill("vl_fill_1", 1),
    "vl_fill_2": lambda: fill.fill("vl_fill_2", 2),
    "vl_stbit_1": stbit.stbit_1,
    "vl_welatch_1": welatch.welatch_1,
}

# storage bits: the specification's name of each and the labels of its two halves
BITS = {
    "vl_stbit_1": ("stbit", stbit.HALVES),
    "vl_welatch_1": ("welatch", welatch.HALVES),
}


def describe(name):
    """Circuit and placement of a library cell."""
    if name not in CELLS:
        raise KeyError(f"no cell {name} in vigillatch")
    return CELLS[name]()


LOGIC = {
    "vl_inv_1": inv.LOGIC,
    "vl_tap_1": Logic(physical="tap"),
    "vl_fill_1": Logic(physical="fill"),
    "vl_fill_2": Logic(physical="fill"),
    "vl_stbit_1": Logic.for_latch("WL", "BL", "Q", nodes=("A", "B"), complement="BL_N"),
    "vl_welatch_1": Logic.for_latch("WE", "D", "Q", nodes=("A", "B"), followers=("FB",)),
}


def logic(name):
    """Function and timing arcs of a library cell."""
    if name not in LOGIC:
        raise KeyError(f"no logic for {name} in vigillatch")
    return LOGIC[name]
