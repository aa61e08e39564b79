# Liberty reading

import pathlib

from liberty.parser import parse_liberty


class LibertyError(ValueError):
    pass


def unquote(value):
    return str(value).strip().strip('"')


def read_library(path):
    """A whole Liberty file, parsed by liberty-parser; refuse a missing or unreadable one."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:    # the parser raises bare exceptions on bad syntax
        raise LibertyError(f"{path}: unreadable Liberty ({error})") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is {library.group_name}, not library")
    return library
