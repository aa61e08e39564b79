# Table-per-process against point-per-process benchmark

import argparse
import pathlib
import sys
import time

from vigillatch import cells, ngspice
from vigillatch.characterise import corners, run, tables

CELL = "vl_inv_1"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time one table as one ngspice run and as one run a point")
    parser.add_argument("--build", default=str(run.ROOT / "build"))
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    folder = build / "benchmark"

    circuit, _ = cells.describe(CELL)
    logic = cells.logic(CELL)
    arc = logic.arcs[0]
    corner = corners.read()[0]
    netlist = run.netlist(build, CELL)
    points = [(i, j) for i in range(len(tables.SLEWS)) for j in range(len(tables.LOADS))]
    print(f"{CELL} {arc.related} to {arc.output}, input rising, at {corner.name}: {len(points)} points")

    # run the whole table in one ngspice process
    wall, cpu = time.time(), run.children_cpu()
    deck = tables.arc_deck(circuit, netlist, corner, arc, True, logic.drive, points)
    ngspice.run(deck, folder / "table")
    table_wall, table_cpu = time.time() - wall, run.children_cpu() - cpu
    print(f"one process for the table: {table_wall:.2f} s wall, {table_cpu:.2f} s CPU")

    # run each point in its own ngspice process, one after another
    wall, cpu = time.time(), run.children_cpu()
    for i, j in points:
        deck = tables.arc_deck(circuit, netlist, corner, arc, True, logic.drive, [(i, j)])
        ngspice.run(deck, folder / "point" / f"{i}_{j}")
    point_wall, point_cpu = time.time() - wall, run.children_cpu() - cpu
    print(f"one process a point: {point_wall:.2f} s wall, {point_cpu:.2f} s CPU")

    # compare the delays of both ways
    together = run.measure_points(folder / "table", points, corner, arc, True)
    apart = {}
    for i, j in points:
        apart.update(run.measure_points(folder / "point" / f"{i}_{j}", [(i, j)], corner, arc, True))
    difference = max(abs(together[key].delay - apart[key].delay) for key in points)
    print(f"largest delay difference between the two ways: {difference * 1e12:.3f} ps")
    print(f"ratio, point runs over table run: {point_wall / table_wall:.1f} in wall time, "
          f"{point_cpu / table_cpu:.1f} in CPU time")
    if difference > 0.1e-12:
        print("the two ways disagree by more than 0.1 ps")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
