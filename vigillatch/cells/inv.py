# Inverter

from vigillatch import row
from vigillatch.circuit import Circuit, Mos, Port
from vigillatch.layout import devices
from vigillatch.layout.placement import Placement, rect

# sizes from the switching-point sweep (1.54 V at tt with Wp = 2 Wn)
WN = 1.0
WP = 2.0
LENGTH = 0.45


def inv_1():
    circuit = Circuit("vl_inv_1", [Port("A", "input"), Port("Y", "output"),
                                   Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")])
    circuit.devices = [
        Mos("MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", WN, LENGTH),
        Mos("MP0", "Y", "A", "VDD", "VDD", "sg13_hv_pmos", WP, LENGTH),
    ]

    cell = Placement("vl_inv_1", sites=3, psd_band=True)
    gate_x = cell.width / 2

    # place devices
    nmos_y = 0.60
    pmos_y = 4.50
    nmos = devices.fet(cell, "nmos", gate_x, nmos_y, WN, LENGTH)
    pmos = devices.fet(cell, "pmos", gate_x, pmos_y, WP, LENGTH)
    cell.paint("poly", rect(nmos["gate"].x0, nmos["gate"].y1, nmos["gate"].x1, pmos["gate"].y0))
    cell.draw_nwell()

    # tie sources to rails
    cell.draw_rails()
    source = nmos["source"]
    cell.paint("metal1", rect(source.x0, 0.0, source.x1, source.y1 + row.M1_ENDCAP))
    source = pmos["source"]
    cell.paint("metal1", rect(source.x0, source.y0 - row.M1_ENDCAP, source.x1, row.HEIGHT))

    # input pin over the gate contact
    cut = devices.poly_contact(cell, gate_x, 2.52)
    cell.pin("A", rect(row.SIDE_KEEPOUT + 0.01, 2.31, cut.x1 + 0.02, 2.73), "input")

    # output strip joining the drains
    drain = nmos["drain"]
    top = pmos["drain"].y1 + row.M1_ENDCAP
    cell.pin("Y", rect(drain.x0 - 0.055, drain.y0 - row.M1_ENDCAP, drain.x1 + 0.095, top), "output")
    return circuit, cell
