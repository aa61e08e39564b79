# Signoff cell lists against the registry

import pathlib
import re
import tomllib

from vigillatch import cells

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAIN = ROOT / "signoff" / "vigillatch.toml"
SKEW = ROOT / "signoff" / "vigillatch_skew.toml"
PENDING = ROOT / "signoff" / "pending"
MODULES = pathlib.Path(cells.__file__).parent
PLANNED = "plan:cell:"


class ListError(ValueError):
    pass


def library_cells(text, where):
    """The [library] cells of a signoff configuration, in its order."""
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ListError(f"{where}: {error}") from None
    listed = table.get("library", {}).get("cells")
    if not isinstance(listed, list) or not all(isinstance(name, str) for name in listed):
        raise ListError(f"{where}: no [library] cells list of names")
    twice = sorted({name for name in listed if listed.count(name) > 1})
    if twice:
        raise ListError(f"{where}: {', '.join(twice)} listed twice")
    return listed


def planned_cells(text, where):
    """Cells named by the plan:cell: rows of a pending list."""
    planned = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith(PLANNED):
            continue
        name = words[0][len(PLANNED):]
        if not re.fullmatch(r"\w+", name) or len(words) < 2:
            raise ListError(f"{where}:{number}: a plan:cell: row needs a cell name and a reason")
        planned.append(name)
    return planned


def differences(main, skew, pending, library, bits):
    """Each way in which the texts of the two configurations and the pending list
    disagree with the registry's library cells and bits."""
    found = []
    for where, text, expected in (("vigillatch.toml", main, library), ("vigillatch_skew.toml", skew, bits)):
        listed = library_cells(text, where)
        found += [f"{where}: {name} is in the registry but not in [library] cells" for name in expected
                  if name not in listed]
        found += [f"{where}: {name} is in [library] cells but not among the registry's "
                  f"{'cells' if expected is library else 'bits'}" for name in listed if name not in expected]
    found += [f"pending: {name} is in the registry but still has a plan:cell: row"
              for name in planned_cells(pending, "pending") if name in library]
    return found


def unregistered(folder=MODULES):
    """Modules under the cells folder that the registry does not list."""
    listed = {module.__name__.rsplit(".", 1)[-1] for module in (*cells.MODULES, *cells.REFERENCES)}
    found = (path.stem for path in pathlib.Path(folder).glob("*.py") if path.stem != "__init__")
    return sorted(name for name in found if name not in listed)


def check(main=MAIN, skew=SKEW, pending=PENDING):
    """Differences between the project's signoff lists and the registry."""
    texts = []
    for path in (main, skew, pending):
        try:
            texts.append(pathlib.Path(path).read_text())
        except OSError as error:
            raise ListError(f"{path}: {error.strerror}") from None
    return differences(*texts, list(cells.CELLS), list(cells.BITS))
