# Library build

import argparse
import concurrent.futures
import os
import pathlib
import sys
import time

from vigillatch import cells
from vigillatch.layout import lef, magic, outline, tcl
from vigillatch.layout.placement import check as placement_check

ROOT = pathlib.Path(__file__).resolve().parent.parent


def build_cell(name, build):
    """Write one cell's CDL and Tcl, draw it in Magic and finish its GDS and LEF."""
    circuit, placement = cells.describe(name)
    if circuit.name != name or placement.name != name:
        raise ValueError(f"{name}: circuit and placement disagree on the name")
    order = [port.name for port in circuit.ports]
    if sorted(pin.name for pin in placement.pins) != sorted(order):
        raise ValueError(f"{name}: layout pins {[pin.name for pin in placement.pins]} "
                         f"are not the circuit's ports {order}")

    problems = placement_check(placement)
    if problems:
        raise ValueError("; ".join(problems))

    # Number Magic's ports in the circuit's order, so LEF and CDL agree
    placement.pins.sort(key=lambda pin: order.index(pin.name))
    folder = build / "cells" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cdl").write_text(circuit.cdl())
    script = folder / f"{name}.tcl"
    script.write_text(tcl.write(placement))

    mag, gds, lef_path = magic.run(script, build, name)
    outline.apply(gds, name, placement.width, placement.psd_band)
    lef.stamp(lef_path, name)
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build vigillatch cells under build/")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    names = args.cells or list(cells.CELLS)

    start = time.time()
    (build / "lef").mkdir(parents=True, exist_ok=True)
    (build / "lef" / "vl_site.lef").write_text(lef.site())

    failed = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = {pool.submit(build_cell, name, build): name for name in names}
        for job in concurrent.futures.as_completed(jobs):
            name = jobs[job]
            try:
                job.result()
                print(f"built {name}", flush=True)
            except Exception as error:    # report every cell, then fail
                print(f"FAILED {name}: {error}", flush=True)
                failed.append(name)
    print(f"built {len(names) - len(failed)} of {len(names)} cells in {time.time() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
