# LEF views

from vigillatch import row


def site():
    return "\n".join([
        "# HvCoreSite: written by vigillatch.layout.lef from vigillatch/row.py",
        "VERSION 5.7 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        f"SITE {row.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {row.SITE_WIDTH:.3f} BY {row.HEIGHT:.3f} ;",
        f"END {row.SITE_NAME}",
        "",
        "END LIBRARY",
        ""])


def stamp(path, name):
    """Put the generator's line at the top of a LEF that Magic wrote."""
    text = path.read_text()
    if "MACRO " + name not in text:
        raise ValueError(f"{path}: Magic's LEF has no MACRO {name}")
    first = f"# {name}: written by Magic lef write from cells/{name}/{name}.tcl\n"
    path.write_text(first + text)
