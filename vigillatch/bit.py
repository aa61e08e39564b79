# Storage loop and write port of a bit

import dataclasses


@dataclasses.dataclass(frozen=True)
class Loop:
    """Nets of a bit's storage loop in its extracted netlist, and how it is held.
    Each held pin is at 0, vdd, or the held level of node a or b."""

    nodes: tuple            # the two cross-coupled nets, a and b
    inner: tuple            # forced with a and b for a release
    hold: dict
    output: str             # pin that follows node a


@dataclasses.dataclass(frozen=True)
class WritePort:
    """Pins and storage nets of a bit in its extracted netlist. Node a follows the
    data. With share unset the bit holds the new value itself from the moment a and
    b cross, for a bit whose write drives both nodes. A bit whose write drives b
    alone holds it once a has travelled share of the supply toward its new level."""

    enable: str
    data: dict              # pin: level in VDD while a 1 is written
    nodes: tuple = ("a", "b")
    output: str = "Q"
    share: float = None
