# One-site fill

from vigillatch.circuit import Circuit, Port
from vigillatch.layout.placement import Placement
from vigillatch.logic import Logic

NAME = "vl_fill_1"
SITES = 1
LOGIC = Logic(physical="fill")


def fill(name, sites):
    circuit = Circuit(name, [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")])
    cell = Placement(name, sites=sites)
    cell.draw_nwell()
    cell.draw_rails()
    return circuit, cell


def describe():
    return fill(NAME, SITES)
