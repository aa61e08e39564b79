# What signoff gives a command bench

import os
import pathlib
import re

from vigillatch.benches import mismatch

SUPPLIES = ("VDD", "VSS")
CACHE = pathlib.Path("build") / "storage" / "mismatch"      # under the project root, where signoff starts a bench


class BenchError(RuntimeError):
    pass


def subcircuit(text, cell):
    """Ports and body lines of one .subckt in a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"the netlist has no .subckt {cell}")
    return match.group(1).split(), match.group(2)


def context():
    """Header, netlist, folder, supply and seed that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    return header, netlist, pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), \
        os.environ.get("SIGNOFF_SEED", "")


def cards(header, text, cell, folder):
    """The header trimmed to the cell's models, written into the run folder, its
    text and the models."""
    models = mismatch.used_models(subcircuit(text, cell)[1], cell)
    trimmed = mismatch.trimmed(header.read_text(), models)
    path = pathlib.Path(folder) / "cards.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(trimmed)
    return path, trimmed, models


def sampled_cards(header, text, cell, folder, seed, cache=CACHE):
    """The trimmed cards of a run, as cards() gives them. A sampled run first shows
    that the loaded cards vary with the seed, from the cached mismatch check."""
    path, trimmed, models = cards(header, text, cell, folder)
    if seed:
        found, cached = mismatch.checked(trimmed, models, folder, cache)
        first, second = mismatch.VTH_SEEDS
        for model in models:
            shift = (found[second][model] - found[first][model]) * 1e3
            print(f"{model}: threshold moves {shift:+.3f} mV from seed {first} to {second}"
                  f"{' (cached check)' if cached else ''}", flush=True)
    return path, trimmed, models
