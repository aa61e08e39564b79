# Write-enabled Schmitt-trigger bit

from vigillatch.cells.stbit import LENGTH, schmitt
from vigillatch.circuit import Circuit, Mos, Port

# device widths in um
SIZES = {
    "n0": 0.99, "n1": 0.99, "n2": 0.99,     # Schmitt triggers, as vl_stbit_1
    "p0": 1.99, "p1": 1.99, "p2": 1.99,
    "gate_n": 0.99,     # NMOS of the write and feedback transmission gates
    "gate_p": 1.99,     # PMOS of the write and feedback transmission gates
    "in_n": 0.99,       # D and WE inverters
    "in_p": 1.99,
    "out_n": 0.99,      # output inverter
    "out_p": 1.99,
}

# Storage nets of each half. FB is gate B's output ahead of the feedback
# transmission gate, at B's level while the bit holds.
HALVES = (("A", "XA", "YA"), ("B", "XB", "YB", "FB"))


def circuit(sizes=SIZES):
    bit = Circuit("vl_welatch_1", [Port("D", "input"), Port("WE", "input"), Port("Q", "output"),
                                   Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")])

    # storage pair: gate B reaches B through the feedback gate, which WE opens
    bit.devices += schmitt("A", "B", "A", sizes)
    bit.devices += schmitt("B", "A", "FB", sizes)
    bit.devices += [
        Mos("MNFB", "B", "WE_N", "FB", "VSS", "sg13_hv_nmos", sizes["gate_n"], LENGTH),
        Mos("MPFB", "B", "WE", "FB", "VDD", "sg13_hv_pmos", sizes["gate_p"], LENGTH),
    ]

    # write port: D_N onto B while WE is high, so A and Q follow D
    bit.devices += [
        Mos("MNWR", "B", "WE", "D_N", "VSS", "sg13_hv_nmos", sizes["gate_n"], LENGTH),
        Mos("MPWR", "B", "WE_N", "D_N", "VDD", "sg13_hv_pmos", sizes["gate_p"], LENGTH),
    ]

    # input inverters
    bit.devices += [
        Mos("MND", "D_N", "D", "VSS", "VSS", "sg13_hv_nmos", sizes["in_n"], LENGTH),
        Mos("MPD", "D_N", "D", "VDD", "VDD", "sg13_hv_pmos", sizes["in_p"], LENGTH),
        Mos("MNE", "WE_N", "WE", "VSS", "VSS", "sg13_hv_nmos", sizes["in_n"], LENGTH),
        Mos("MPE", "WE_N", "WE", "VDD", "VDD", "sg13_hv_pmos", sizes["in_p"], LENGTH),
    ]

    # output inverter, Q = A
    bit.devices += [
        Mos("MNQ", "Q", "B", "VSS", "VSS", "sg13_hv_nmos", sizes["out_n"], LENGTH),
        Mos("MPQ", "Q", "B", "VDD", "VDD", "sg13_hv_pmos", sizes["out_p"], LENGTH),
    ]
    return bit
