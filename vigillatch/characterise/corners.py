# Characterisation corners

import pathlib
import tomllib
from dataclasses import dataclass

from vigillatch import kit

LIMITS = pathlib.Path(__file__).resolve().parents[2] / "signoff" / "vigillatch.limits.toml"
SKEW_LIMITS = LIMITS.with_name("vigillatch_skew.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LIBRARY = "vigillatch"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def header(self):
        """Model and temperature lines of a deck at this corner."""
        return [f".lib {models_folder() / 'cornerMOShv.lib'} mos_{self.process}",
                f".temp {self.temp:g}"]


def liberty_name(corner, library=LIBRARY):
    """Library and file name of a corner's Liberty, by process, voltage and temperature as the kit
    names its own (vigillatch_ff_3p60V_m40C)."""
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    degrees = f"{abs(corner.temp):g}".replace(".", "p")
    sign = "m" if corner.temp < 0 else ""
    return f"{library}_{corner.process}_{volts}V_{sign}{degrees}C"


def liberty_path(folder, name, limits=LIMITS):
    """The Liberty file of the corner with this name under folder."""
    found = [corner for corner in read(limits) if corner.name == name]
    if not found:
        raise ValueError(f"{limits}: no corner {name}")
    return pathlib.Path(folder) / f"{liberty_name(found[0])}.lib"


def models_folder():
    folder = kit.path("libs.tech", "ngspice", "models")
    if not (folder / "cornerMOShv.lib").is_file():
        raise FileNotFoundError(f"the kit's hv model corners are not in {folder}")
    return folder


def read(limits=LIMITS):
    """The Liberty corners that the specification states, in its order."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    corners = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as missing:
            raise ValueError(f"{limits}: corner {entry.get('name', '?')} has no {missing}") from None
        if corner.process not in PROCESSES:
            raise ValueError(f"{limits}: corner {corner.name} has unknown process {corner.process}")
        if corner.vdd <= 0:
            raise ValueError(f"{limits}: corner {corner.name} has VDD {corner.vdd}")
        corners.append(corner)
    if not corners:
        raise ValueError(f"{limits}: no corner")
    return corners


def spec_corners(limits=LIMITS, skew_limits=SKEW_LIMITS):
    """The Liberty corners and then the skewed ones that only the second file states."""
    found = {corner.name: corner for corner in read(limits)}
    for corner in read(skew_limits):
        found.setdefault(corner.name, corner)
    return list(found.values())
