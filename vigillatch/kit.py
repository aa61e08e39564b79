# Kit paths

import os
import pathlib

NAME = "ihp-sg13g2"
DEFAULT_ROOT = "/opt/pdk"


def root():
    """PDK_ROOT, read on every call so that a run can point it elsewhere."""
    return pathlib.Path(os.environ.get("PDK_ROOT", DEFAULT_ROOT))


def path(*parts):
    """A file or folder inside the kit."""
    return root().joinpath(NAME, *parts)
