# Kit reference latch

from vigillatch.bit import Loop

# The benches measure the kit's own latch at 1.2 V beside the bits, and it gates
# nothing. Only its loop is stated, because its netlist and views are the kit's.
NAME = "sg13g2_dlhq_1"

# GATE low closes the clocked feedback inverter, and D opposes qint
LOOP = Loop(("qint", "qint_b"), ("net8", "net9"), {"GATE": "0", "D": "b"}, "Q")
