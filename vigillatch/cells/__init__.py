# Cell registry

from vigillatch.cells import fill_1, fill_2, inv_1, reference, stbit_1, tap_1, welatch_1

# library cells, in the order of the views
MODULES = (inv_1, tap_1, fill_1, fill_2, stbit_1, welatch_1)

# kit cells that the benches measure beside the bits
REFERENCES = (reference,)

# what a bit's module states beyond the circuit, placement and logic of every cell
BIT_FACTS = ("SPEC", "HALVES", "LOOP", "WRITE_PORT")


def is_bit(module):
    """True for a storage bit. A module that states some of a bit's facts but not all is refused."""
    stated = [name for name in BIT_FACTS if hasattr(module, name)]
    if stated and len(stated) < len(BIT_FACTS):
        missing = [name for name in BIT_FACTS if name not in stated]
        raise ValueError(f"{module.NAME}: a bit's module must also state {', '.join(missing)}")
    return bool(stated)


CELLS = {module.NAME: module.describe for module in MODULES}
LOGIC = {module.NAME: module.LOGIC for module in MODULES}

# storage bits: the specification's name of each and the labels of its two halves
BITS = {module.NAME: (module.SPEC, module.HALVES) for module in MODULES if is_bit(module)}

# storage loops of the bits and of the reference latches, and the bits' write ports
LOOPS = {module.NAME: module.LOOP for module in (*MODULES, *REFERENCES) if hasattr(module, "LOOP")}
WRITE_PORTS = {module.NAME: module.WRITE_PORT for module in MODULES if is_bit(module)}


def describe(name):
    """Circuit and placement of a library cell."""
    if name not in CELLS:
        raise KeyError(f"no cell {name} in vigillatch")
    return CELLS[name]()


def logic(name):
    """Function and timing arcs of a library cell."""
    if name not in LOGIC:
        raise KeyError(f"no logic for {name} in vigillatch")
    return LOGIC[name]
