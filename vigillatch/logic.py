# Cell logic and timing arcs

from dataclasses import dataclass, field

SENSES = ("positive_unate", "negative_unate")
STATE = "IQ"                    # Liberty's name of a latch's stored value


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    side: dict = field(default_factory=dict)     # other inputs, held at 0 or 1

    def __post_init__(self):
        if self.sense not in SENSES:
            raise ValueError(f"{self.related} to {self.output}: unknown sense {self.sense}")
        if any(level not in (0, 1) for level in self.side.values()):
            raise ValueError(f"{self.related} to {self.output}: side inputs take 0 or 1")

    def output_rises(self, input_rises):
        return input_rises == (self.sense == "positive_unate")


@dataclass(frozen=True)
class Latch:
    """A latch that is transparent while enable is high, with Q equal to the stored data."""
    enable: str
    data: str
    output: str
    nodes: tuple                # storage nets that follow data and its inverse
    complement: str = ""        # input that always carries the inverse of data
    followers: tuple = ()       # further nets at the inverse storage net's level

    def __post_init__(self):
        pins = [self.enable, self.data, self.output] + ([self.complement] if self.complement else [])
        if len(set(pins)) != len(pins) or not all(pins):
            raise ValueError(f"latch pins {pins} must be named and distinct")
        if len(self.nodes) != 2 or len(set(self.nodes)) != 2:
            raise ValueError(f"a latch names two storage nets, not {self.nodes}")
        nets = list(self.nodes) + list(self.followers)
        if len(set(nets)) != len(nets) or not all(nets):
            raise ValueError(f"storage nets {nets} must be named and distinct")

    def inputs(self):
        return [self.enable, self.data] + ([self.complement] if self.complement else [])

    def data_levels(self, value):
        """Levels of the data pin and its complement for a data value of 0 or 1."""
        levels = {self.data: value}
        if self.complement:
            levels[self.complement] = 1 - value
        return levels


@dataclass(frozen=True)
class Logic:
    functions: dict = field(default_factory=dict)  # output pin to Liberty expression
    arcs: tuple = ()
    drive: int = 1                                 # scales the load index
    physical: str = ""                             # "tap" or "fill" for cells with no logic
    latch: Latch = None                            # the cell's only storage, if it has one

    def __post_init__(self):
        if self.physical and (self.functions or self.arcs or self.latch):
            raise ValueError(f"a {self.physical} cell has no logic")
        if not self.physical and not self.functions:
            raise ValueError("a logic cell needs a function")
        for arc in self.arcs:
            if arc.output not in self.functions:
                raise ValueError(f"arc to {arc.output}, which has no function")
        if self.latch:
            if self.arcs:
                raise ValueError("a latch's arcs come from its latch description")
            if self.functions != {self.latch.output: STATE}:
                raise ValueError(f"a latch's only function is {self.latch.output} = {STATE}")

    @classmethod
    def for_latch(cls, enable, data, output, nodes, complement="", drive=1, followers=()):
        return cls({output: STATE}, drive=drive,
                   latch=Latch(enable, data, output, tuple(nodes), complement, tuple(followers)))
