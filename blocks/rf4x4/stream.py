# rf4x4 GDS from DEF

import argparse
import pathlib
import sys
import time

import klayout.db as db

from vigillatch import kit

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOP = "rf4x4"


def say(text):
    print(f"stream: {text}", flush=True)


def kit_file(*parts):
    return kit.path(*parts)


def reader_options(lefs):
    """LEF/DEF reading through the kit's layer map, with no outlines or blockage layers."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit_file("libs.tech", "klayout", "tech", "sg13g2.map"))
    config.read_all_layers = False
    config.lef_files = [str(path) for path in lefs]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.dbu = 0.001
    return options


def stream(def_path, gds_dir, lef_dir, output):
    lefs = [kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"),
            lef_dir / "vl_site.lef"] + sorted(lef_dir.glob("vl_*_*.lef"))
    layout = db.Layout()
    layout.read(str(def_path), reader_options(lefs))
    top = layout.cell(TOP)
    if top is None:
        raise SystemExit(f"stream: {def_path} holds no cell {TOP}")

    # Empty every cell abstract, then read each cell's own GDS into it
    placed = set()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            placed.add(cell.name)
            cell.clear()
    for name in sorted(placed):
        gds = gds_dir / f"{name}.gds"
        if not gds.exists():
            raise SystemExit(f"stream: no GDS for cell {name} ({gds})")
        layout.read(str(gds))
        say(f"merged {gds.name}")

    # Keep only the top cell's tree, and refuse a cell left empty
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(TOP).copy_tree(top)
    empty = [cell.name for cell in result.each_cell() if cell.is_empty()]
    if empty:
        raise SystemExit(f"stream: cells without layout: {', '.join(sorted(empty))}")
    stray = [cell.name for cell in result.top_cells() if cell.name != TOP]
    if stray:
        raise SystemExit(f"stream: cells outside {TOP}: {', '.join(sorted(stray))}")
    output.parent.mkdir(parents=True, exist_ok=True)
    result.write(str(output))
    say(f"wrote {output} with {result.cells()} cells")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stream the routed rf4x4 DEF to GDS with the cells' layouts")
    parser.add_argument("--def", dest="def_path", type=pathlib.Path, default=ROOT / "build" / "rf4x4" / "rf4x4.def")
    parser.add_argument("--gds-dir", type=pathlib.Path, default=ROOT / "build" / "gds")
    parser.add_argument("--lef-dir", type=pathlib.Path, default=ROOT / "build" / "lef")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "rf4x4" / "rf4x4.gds")
    arguments = parser.parse_args(argv)
    start = time.process_time()
    wall = time.perf_counter()
    stream(arguments.def_path, arguments.gds_dir, arguments.lef_dir, arguments.output)
    say(f"{time.perf_counter() - wall:.2f} s wall, {time.process_time() - start:.2f} s CPU")


if __name__ == "__main__":
    sys.exit(main())
