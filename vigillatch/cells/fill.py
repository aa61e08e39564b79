# Fill

from vigillatch.circuit import Circuit, Port
from vigillatch.layout.placement import Placement


def fill(name, sites):
    circuit = Circuit(name, [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")])
    cell = Placement(name, sites=sites)
    cell.draw_nwell()
    cell.draw_rails()
    return circuit, cell
