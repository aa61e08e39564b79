# Cell logic and timing arcs

from dataclasses import dataclass, field

SENSES = ("positive_unate", "negative_unate")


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
class Logic:
    functions: dict = field(default_factory=dict)  # output pin to Liberty expression
    arcs: tuple = ()
    drive: int = 1                                 # scales the load index
    physical: str = ""                             # "tap" or "fill" for cells with no logic

    def __post_init__(self):
        if self.physical and (self.functions or self.arcs):
            raise ValueError(f"a {self.physical} cell has no logic")
        if not self.physical and not self.functions:
            raise ValueError("a logic cell needs a function")
        for arc in self.arcs:
            if arc.output not in self.functions:
                raise ValueError(f"arc to {arc.output}, which has no function")
