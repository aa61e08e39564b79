# Model cards and their mismatch check

import functools
import hashlib
import json
import os
import pathlib
import re
import tempfile

from vigillatch import kit, ngspice

DEVICE = re.compile(r"sg13_(hv|lv)_(nmos|pmos)", re.I)
REFERENCE_LENGTH = {"hv": 0.45, "lv": 0.13}     # um, least length of each kind
VTH_CURRENT = 100e-9        # A per square, for the threshold of a reference device
VTH_SEEDS = (1, 2)
VTH_DIFFERENCE = 1e-4       # V, least difference between the two seeds
REFERENCE = re.compile(r"(?i)^\s*\.(lib|include|inc)\s+(\"[^\"]+\"|'[^']+'|\S+)(?:\s+(\S+))?\s*$")
SECTION = r"(?ims)^\s*\.lib\s+{name}\s*$(.*?)^\s*\.endl\b"
DEFINED = re.compile(r"(?im)^\s*\.(?:subckt|model)\s+(\S+)")
SEED = re.compile(r"(?i)\bseed\s*=\s*\S+")


class CardError(RuntimeError):
    pass


# cards that a header reaches

def reference(line):
    """(file, section) of a .lib or .include line, or None for any other line."""
    match = REFERENCE.match(line)
    if not match or (match.group(1).lower() == "lib" and not match.group(3)):
        return None
    return match.group(2).strip("\"'"), match.group(3)


def sourcepath():
    return [kit.path("libs.tech", "ngspice", "models"), kit.path("libs.ref", "sg13g2_stdcell", "spice"),
            kit.path("libs.ref", "sg13g2_io", "spice")]


def locate(name, folder):
    """The file that ngspice loads for a relative name. The kit's .spiceinit sets a
    sourcepath, and ngspice searches it before the folder of the including file, so
    a copy of the cards still loads the kit's own included files."""
    path = pathlib.Path(name)
    if path.is_absolute():
        return path
    for place in [*sourcepath(), pathlib.Path(folder)]:
        if (place / path).is_file():
            return place / path
    return pathlib.Path(folder) / path


@functools.lru_cache(maxsize=None)
def reach(path, section=None):
    """Text that a .lib or .include of path loads, and every file it reaches, in order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CardError(f"model file {path} is missing")
    text = path.read_text(errors="replace")
    if section:
        match = re.search(SECTION.format(name=re.escape(section)), text)
        if not match:
            raise CardError(f"{path} has no section {section}")
        text = match.group(1)
    loaded, files = [text], [path]
    for line in text.splitlines():
        found = reference(line)
        if found:
            inner, reached = reach(locate(found[0], path.parent), found[1])
            loaded.append(inner)
            files += [file for file in reached if file not in files]
    return "\n".join(loaded), tuple(files)


def defined(text):
    return {name.lower() for name in DEFINED.findall(text)}


def used_models(body, cell):
    """Kit devices that the body of the cell's subcircuit instantiates."""
    found = sorted({device.group(0).lower() for device in map(DEVICE.search, body.splitlines()) if device})
    if not found:
        raise CardError(f"{cell}: no kit MOS device in the netlist")
    return found


def trimmed(header, models):
    """The header with only the model lines that define one of the models, which saves
    ngspice about 0.15 s of card loading in every run of a cell that has no lv device.
    Option, temperature and parameter lines stay as they are."""
    kept, covered = [], set()
    for line in header.splitlines():
        found = reference(line)
        if found is None:
            kept.append(line)
            continue
        names = defined(reach(found[0], found[1])[0]) & set(models)
        if names:
            kept.append(line)
            covered |= names
    missing = sorted(set(models) - covered)
    if missing:
        raise CardError(f"no model line of the header defines {', '.join(missing)}")
    return "\n".join(kept) + "\n"


def seed(header):
    match = re.search(r"(?im)^\s*\.option\b.*\bseed\s*=\s*(\d+)", header)
    return int(match.group(1)) if match else None


# reference thresholds

def threshold_deck(header, models, seed_value):
    """Reference devices of each model, with the threshold by constant current."""
    models_only = [line for line in header.splitlines() if not re.match(r"(?i)\s*\.(option|param|temp)", line)]
    lines = ["* threshold voltages of the reference devices", *models_only,
             f".option seed={seed_value}", ".temp 25"]
    names = []
    for k, model in enumerate(models):
        kind, polarity = DEVICE.match(model).groups()
        length = REFERENCE_LENGTH[kind]
        sign = 1 if polarity == "nmos" else -1
        lines += [f"vd{k} d{k} 0 {0.1 * sign:g}", f"vg{k} g{k} 0 0",
                  f"x{k} d{k} g{k} 0 0 {model} w=1u l={length}u"]
        names.append((k, sign, VTH_CURRENT / length))
    lines.append(".control")
    for k, sign, current in names:
        lines += [f"dc vg{k} 0 {1.5 * sign:g} {0.001 * sign:g}",
                  f"meas dc vth{k} find v-sweep when i(vd{k})={-current * sign:.4g}",
                  f"print vth{k}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def threshold_voltages(header, models, folder):
    """Threshold voltage of each model at the two fixed seeds."""
    found = {}
    for seed_value in VTH_SEEDS:
        log = ngspice.run(threshold_deck(header, models, seed_value), pathlib.Path(folder) / f"vth_seed{seed_value}")
        values = ngspice.printed(log, [f"vth{k}" for k in range(len(models))], f"threshold deck, seed {seed_value}")
        found[seed_value] = {model: abs(values[f"vth{k}"]) for k, model in enumerate(models)}
    return found


def judge(found, models):
    """Fail unless every model's threshold moves between the seeds, which shows that
    the cards carry mismatch terms."""
    for model in models:
        try:
            first, second = (float(found[seed_value][model]) for seed_value in VTH_SEEDS)
        except (KeyError, TypeError, ValueError):
            raise CardError(f"{model}: no threshold at seeds {VTH_SEEDS}") from None
        if abs(first - second) < VTH_DIFFERENCE:
            raise CardError(f"{model}: threshold {first:.6f} V at seed {VTH_SEEDS[0]} and {second:.6f} V at seed "
                            f"{VTH_SEEDS[1]}, so the model cards carry no mismatch terms")


# cached check

def key(header, models):
    """Hash of the header without its seed and comments, the bytes of every file that
    it reaches, and the cell's models."""
    digest = hashlib.sha256()
    for line in header.splitlines():
        if line.lstrip().startswith("*"):
            continue
        if re.match(r"(?i)\s*\.option\b", line):
            line = SEED.sub("", line)
        digest.update(line.strip().encode() + b"\n")
        found = reference(line)
        if found:
            for path in reach(found[0], found[1])[1]:
                digest.update(str(path.resolve()).encode() + b"\0" + path.read_bytes())
    digest.update(" ".join(models).encode())
    return digest.hexdigest()


def checked(header, models, folder, cache):
    """Thresholds of every model at both seeds, judged every time. A sampled header
    looks them up in the cache folder and writes them there when they are new; a
    header with no seed never uses the cache."""
    entry = pathlib.Path(cache) / f"{key(header, models)}.json" if seed(header) is not None else None
    if entry is not None and entry.is_file():
        try:
            stored = json.loads(entry.read_text())
            found = {int(seed_value): values for seed_value, values in stored["thresholds"].items()}
            if stored["models"] != list(models):
                raise ValueError("models differ")
            judge(found, models)
            return found, True
        except (ValueError, KeyError, TypeError, AttributeError, CardError) as error:
            print(f"note: cached mismatch check {entry.name} is unusable ({error}); checking afresh", flush=True)

    found = threshold_voltages(header, models, folder)
    judge(found, models)
    if entry is not None:
        # write beside the entry and rename, so that a parallel sample never reads half a file
        entry.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=entry.parent, suffix=".part")
        with os.fdopen(handle, "w") as stream:
            json.dump({"models": list(models), "thresholds": found}, stream)
        os.replace(temporary, entry)
    return found, False
