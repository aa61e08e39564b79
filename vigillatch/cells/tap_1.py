# Well and substrate tap

from vigillatch import row
from vigillatch.circuit import Circuit, Port
from vigillatch.layout.placement import Placement
from vigillatch.logic import Logic

NAME = "vl_tap_1"
SITES = 4
LOGIC = Logic(physical="tap")


def describe():
    circuit = Circuit(NAME, [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")])
    cell = Placement(NAME, sites=SITES)
    cell.draw_nwell()
    cell.draw_rails()

    # Keep both ties NW.e1 from the sides, because a tap can end a row
    x0 = row.TIE_END_SPACE
    x1 = cell.width - row.TIE_END_SPACE
    cell.draw_tie("p", x0, x1)
    cell.draw_tie("n", x0, x1)
    return circuit, cell
