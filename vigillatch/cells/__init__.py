# Cell registry

from vigillatch.cells import fill, inv, tap

CELLS = {
    "vl_inv_1": inv.inv_1,
    "vl_tap_1": tap.tap_1,
    "vl_fill_1": lambda: fill.fill("vl_fill_1", 1),
    "vl_fill_2": lambda: fill.fill("vl_fill_2", 2),
}


def describe(name):
    """Circuit and placement of a library cell."""
    if name not in CELLS:
        raise KeyError(f"no cell {name} in vigillatch")
    return CELLS[name]()
