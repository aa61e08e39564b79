# Inverter

from vigillatch import row
from vigillatch.circuit import Circuit, Mos, Port
from vigillatch.logic import Arc, Logic
from vigillatch.layout import devices
from vigillatch.layout.placement import Placement, rect

NAME = "vl_inv_1"

# sizes from the switching-point sweep (1.54 V at tt with Wp = 2 Wn)
WN = 1.0
WP = 2.0
LENGTH = 0.45

# device rows inside the NWell limits of the row
NMOS_Y = 0.60
PMOS_Y = 4.50
INPUT_TRACK = 6                  # Metal1 track of the input pin, between the devices
OUTPUT_TRACK = 8                 # Metal1 track of the output's bar to the middle Metal2 track

LOGIC = Logic({"Y": "!A"}, (Arc("A", "Y", "negative_unate"),), drive=1)


def describe():
    circuit = Circuit(NAME, [Port("A", "input"), Port("Y", "output"),
                             Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")])
    circuit.devices = [
        Mos("MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", WN, LENGTH),
        Mos("MP0", "Y", "A", "VDD", "VDD", "sg13_hv_pmos", WP, LENGTH),
    ]

    cell = Placement(NAME, sites=3, psd_band=True)
    gate_x = cell.width / 2

    # place devices on one gate stripe
    nmos = devices.fet(cell, "nmos", gate_x, NMOS_Y, WN, LENGTH)
    pmos = devices.fet(cell, "pmos", gate_x, PMOS_Y, WP, LENGTH)
    cell.paint("poly", rect(nmos["gate"].x0, nmos["gate"].y1, nmos["gate"].x1, pmos["gate"].y0))
    cell.draw_nwell()

    # tie sources to rails
    cell.draw_rails()
    source = nmos["source"]
    cell.paint("metal1", rect(source.x0, 0.0, source.x1, source.y1 + row.M1_ENDCAP))
    source = pmos["source"]
    cell.paint("metal1", rect(source.x0, source.y0 - row.M1_ENDCAP, source.x1, row.HEIGHT))

    # input pin over the gate contact, from the side past the middle track
    track_y = row.M1_TRACK_OFFSET + INPUT_TRACK * row.TRACK_PITCH
    cut = devices.poly_contact(cell, gate_x, track_y)
    half = row.TRACK_PITCH / 2
    pad = row.VIA1_PAD[1] / 2
    middle = row.m2_tracks(cut.x0, cut.x1)[0]
    cell.pin("A", rect(row.SIDE_KEEPOUT + 0.01, track_y - half,
                       max(cut.x1 + 0.02, middle + pad), track_y + half), "input")

    # output strip over both drains, with a bar over the gate to the middle track
    drain = nmos["drain"]
    track_x = row.m2_tracks(drain.x0, drain.x1)[0]
    strip_box = rect(min(drain.x0, track_x - pad), drain.y0 - row.M1_ENDCAP,
                     max(drain.x1, track_x + pad), pmos["drain"].y1 + row.M1_ENDCAP)
    bar_y = row.M1_TRACK_OFFSET + OUTPUT_TRACK * row.TRACK_PITCH
    reach = row.VIA1_PAD[0] / 2
    bar = rect(middle - pad, bar_y - reach, strip_box.x1, bar_y + reach)
    cell.pin("Y", strip_box, "output", extra=(bar,))
    return circuit, cell
