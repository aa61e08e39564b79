# Cell circuits and CDL

from dataclasses import dataclass, field

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


@dataclass(frozen=True)
class Port:
    name: str
    direction: str          # input, output, inout
    use: str = "signal"     # signal, power, ground


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float                # um, total over fingers
    l: float                # um
    fingers: int = 1

    def __post_init__(self):
        if self.model not in DEVICES:
            raise ValueError(f"{self.name}: {self.model} is not a thick-oxide device of the kit")
        if self.w <= 0 or self.l <= 0 or self.fingers < 1:
            raise ValueError(f"{self.name}: bad size w={self.w} l={self.l} ng={self.fingers}")

    def card(self):
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={_um(self.w)} l={_um(self.l)} ng={self.fingers}")


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def signal_inputs(self):
        return [port.name for port in self.ports if port.direction == "input" and port.use == "signal"]

    def cdl(self):
        pins = " ".join(port.name for port in self.ports)
        kinds = {"input": "I", "output": "O", "inout": "B"}
        info = " ".join(f"{port.name}:{kinds[port.direction]}" for port in self.ports)
        lines = [f"* {self.name}: written by vigillatch.circuit from vigillatch/cells",
                 f".SUBCKT {self.name} {pins}",
                 f"*.PININFO {info}"]
        lines += [device.card() for device in self.devices]
        lines += [".ENDS", ""]
        return "\n".join(lines)

    def netlist(self):
        """The schematic with the kit's devices called as the subcircuits that its
        ngspice models are, for a bench run before the layout is drawn."""
        lines = [f"* {self.name}: schematic written by vigillatch.circuit for simulation"]
        for line in self.cdl().splitlines()[1:]:
            lines.append("X" + line if line.startswith("M") else line)
        return "\n".join(lines) + "\n"


def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"
