# Magic batch runner

import pathlib
import shutil
import subprocess

from vigillatch import kit


def rcfile():
    path = kit.path("libs.tech", "magic", f"{kit.NAME}.magicrc")
    if not path.is_file():
        raise FileNotFoundError(f"Magic start-up file of {kit.NAME} not found: {path}")
    return path


class MagicError(RuntimeError):
    pass


def run(script, build, name, timeout=300):
    """Run a cell's Tcl in Magic and check that it wrote every view."""
    build = pathlib.Path(build)
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    outputs = [build / "mag" / f"{name}.mag", build / "gds" / f"{name}.gds",
               build / "lef" / f"{name}.lef"]
    for path in outputs:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)
    log = build / "log" / f"{name}.magic.log"
    log.parent.mkdir(parents=True, exist_ok=True)

    # Run from the build folder, because the script names its outputs relative to it
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()),
               str(pathlib.Path(script).resolve())]
    try:
        result = subprocess.run(command, cwd=build, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"{name}: Magic did not finish in {timeout} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MagicError(f"{name}: Magic exited with {result.returncode}, see {log}")

    # Catch Tcl errors, which Magic reports but survives in batch mode
    for line in (result.stdout + result.stderr).splitlines():
        if line.startswith(("Error", "error")) or "invalid command name" in line:
            raise MagicError(f"{name}: {line.strip()} (see {log})")

    for path in outputs:
        if not path.is_file() or path.stat().st_size == 0:
            raise MagicError(f"{name}: Magic wrote no {path.name}, see {log}")
    return outputs
