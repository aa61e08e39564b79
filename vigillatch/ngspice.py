# ngspice runs and their outputs

import os
import pathlib
import re
import shutil
import subprocess
import warnings

from vigillatch import kit

# Lines of an ngspice log that void a run
FAULTS = re.compile(r"(?i)(^\s*error|\berror:|timestep too small|singular matrix|"
                     r"no such vector|is not available|measure .*failed|failed!|could not find|"
                     r"unknown (?:parameter|subckt|model)|aborted|gmin stepping failed|"
                     r"source stepping failed|iteration limit reached|non-existent node)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


class SpiceError(RuntimeError):
    pass


def spiceinit():
    path = kit.path("libs.tech", "ngspice", ".spiceinit")
    if not path.is_file():
        raise FileNotFoundError(f"the kit's .spiceinit is not at {path}")
    return path


def run(deck, folder, stepping=False, singular=False, stalls=False):
    """Run a deck single-threaded in its own folder; return its log text. With stepping,
    a failed gmin or source step is let through, and with singular a singular-matrix
    warning, because the operating point then falls back to the next method, and the
    caller checks the data after. With stalls a transient that stopped on too small a
    step is let through, for a deck that runs it again and prints how far each got."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    # Pin ngspice's OpenMP to one thread, because its idle second thread spins and doubles the CPU time
    (folder / ".spiceinit").write_text(spiceinit().read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK=kit.NAME, PDK_ROOT=str(kit.root()), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {result.returncode}")
    passed = ["stepping failed"] * stepping + ["warning: singular matrix"] * singular
    passed += ["timestep too small", "simulation(s) aborted"] * stalls
    check_log("\n".join(line for line in log.splitlines() if not any(text in line.lower() for text in passed)), folder)
    return log


def check_log(text, where):
    """Refuse a log that reports any error."""
    for line in text.splitlines():
        if FAULTS.search(line):
            raise SpiceError(f"{where}: {line.strip()}")


def printed(text, names, where):
    """Values printed as 'name = number', one for each name asked."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
        elif any(re.match(rf"^\s*{re.escape(name)}\s*=", line, re.I) for name in names):
            raise SpiceError(f"{where}: unreadable line '{line.strip()}'")
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{where}: nothing printed for {', '.join(missing)}")
    return values


def waveform(path, columns):
    """Columns of a wrdata file written with wr_singlescale: time and each vector."""
    # numpy is imported here, because it costs about 0.1 s, and the write bench runs without it
    import numpy

    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no data")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")     # an empty file is refused below
            data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != columns + 1:
        raise SpiceError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected time and {columns} vectors")
    if not numpy.all(numpy.isfinite(data)):
        raise SpiceError(f"{path}: data holds nan or inf")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise SpiceError(f"{path}: time does not increase")
    return data
