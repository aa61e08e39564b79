# Liberty energy and leakage against a second method

import pathlib
import re
from dataclasses import dataclass

import pytest
from liberty.parser import parse_liberty

from vigillatch import ngspice
from vigillatch.characterise import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "vl_inv_1.spice"
SLEW = 0.1                      # ns, index_1 position 2
LOAD = 0.02                     # pF, index_2 position 3


def corner(name):
    return next(entry for entry in corners.read() if entry.name == name)


def inverter(name):
    path = corners.liberty_path(ROOT / "build" / "lib", name)
    assert path.is_file(), f"{path} is missing: run make library first"
    return parse_liberty(path.read_text()).get_group("cell", "vl_inv_1")


def device_cards():
    """The extracted transistor lines of vl_inv_1, keyed by model."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make library first"
    cards = {}
    for line in NETLIST.read_text().splitlines():
        match = re.match(r"^X\S+ \S+ \S+ \S+ \S+ (sg13_hv_[np]mos) (.*)$", line)
        if match:
            cards[match.group(1)] = match.group(2)
    assert sorted(cards) == ["sg13_hv_nmos", "sg13_hv_pmos"], cards
    return cards


def table_entry(group, name):
    table = group.get_group(name)
    first = [float(value) for value in table.get_array("index_1")[0]]
    second = [float(value) for value in table.get_array("index_2")[0]]
    return float(table.get_array("values")[first.index(SLEW)][second.index(LOAD)])


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_leakage_states_match_lone_off_devices(tmp_path, name):
    """With A low only the NMOS leaks from Y to ground, and with A high only the PMOS."""
    point = corner(name)
    cards = device_cards()
    vdd = point.vdd
    deck = "\n".join([f"* lone off devices at {name}"] + point.header() + [
        f"xn ndrain 0 0 0 sg13_hv_nmos {cards['sg13_hv_nmos']}",
        f"vndrain ndrain 0 {vdd:g}",
        f"xp 0 psupply psupply psupply sg13_hv_pmos {cards['sg13_hv_pmos']}",
        f"vpsupply psupply 0 {vdd:g}",
        ".control", "op",
        f"let nmos_off = -{vdd:g} * i(vndrain)", "print nmos_off",
        f"let pmos_off = -{vdd:g} * i(vpsupply)", "print pmos_off",
        "quit", ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path / "leakage")
    devices = ngspice.printed(log, ["nmos_off", "pmos_off"], tmp_path)

    states = {str(group["when"]).strip('"'): float(group["value"])
              for group in inverter(name).get_groups("leakage_power")}
    print(f"{name}: Liberty {states} pW, lone NMOS {devices['nmos_off'] * 1e12:.4g} pW, "
          f"lone PMOS {devices['pmos_off'] * 1e12:.4g} pW")
    assert states["!A"] == pytest.approx(devices["nmos_off"] * 1e12, rel=0.05)
    assert states["A"] == pytest.approx(devices["pmos_off"] * 1e12, rel=0.05)


def test_switching_energy_matches_measured_supply_charge(tmp_path):
    """One pulse through the inverter, with ngspice integrating the supply current of each edge."""
    point = corner("tt")
    vdd = point.vdd
    ramp = SLEW / 0.6
    deck = "\n".join(["* pulse energy at tt"] + point.header() + [
        f".include {NETLIST}",
        "xdut a y vdd vss vl_inv_1",
        f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
        f"va a 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6g}n {vdd:g} 10n {vdd:g} {10 + ramp:.6g}n 0)",
        f"cload y 0 {LOAD}p",
        ".option klu method=gear reltol=1e-4",
        ".control",
        "tran 1p 20n 0 5p",
        "meas tran integral_fall integ i(vvdd) from=0 to=10n",
        "meas tran integral_rise integ i(vvdd) from=10n to=20n",
        "let charge_fall = integral_fall", "print charge_fall",
        "let charge_rise = integral_rise", "print charge_rise",
        "quit", ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path / "energy")
    charges = ngspice.printed(log, ["charge_fall", "charge_rise"], tmp_path)
    # Y falls while A rises, and the supply pays the load's CV2 only while Y rises
    measured_fall = -vdd * charges["charge_fall"] * 1e12
    measured_rise = -vdd * charges["charge_rise"] * 1e12 - LOAD * vdd * vdd

    power = inverter("tt").get_group("pin", "Y").get_groups("internal_power")[0]
    table_rise = table_entry(power, "rise_power")
    table_fall = table_entry(power, "fall_power")
    print(f"rise_power {table_rise * 1e3:.3f} fJ against {measured_rise * 1e3:.3f} fJ, "
          f"fall_power {table_fall * 1e3:.3f} fJ against {measured_fall * 1e3:.3f} fJ")
    assert table_rise == pytest.approx(measured_rise, rel=0.03, abs=0.5e-3)
    assert table_fall == pytest.approx(measured_fall, rel=0.03, abs=0.5e-3)


# setup, hold and least enable pulse of each bit in decks of their own

@dataclass(frozen=True)
class Bit:
    name: str
    enable: str
    data: str
    complement: str             # pin that carries the inverse of data, or ""
    point: tuple                # ns, data slew and enable slew of the constraint check

    def instance(self):
        pins = [self.data.lower(), self.enable.lower(), "q"] if not self.complement else \
               [self.enable.lower(), self.data.lower(), self.complement.lower(), "q"]
        return f"xbit {' '.join(pins)} vdd 0 {self.name}"

    def data_sources(self, corners):
        """Sources of data and its complement from (time in ns, level as 0 or 1) pairs."""
        vdd = corner("tt").vdd
        lines = [f"v{self.data.lower()} {self.data.lower()} 0 pwl(" +
                 " ".join(f"{time:.6f}n {level * vdd:g}" for time, level in corners) + ")"]
        if self.complement:
            lines.append(f"v{self.complement.lower()} {self.complement.lower()} 0 pwl(" +
                         " ".join(f"{time:.6f}n {(1 - level) * vdd:g}" for time, level in corners) + ")")
        return lines


# Rise and fall differ by 8% at the point of vl_stbit_1, and by 40% (setup) and 74% (hold) at that of
# vl_welatch_1, so a swapped edge fails as well as a factor of 2
BITS = {"vl_stbit_1": Bit("vl_stbit_1", "WL", "BL", "BL_N", (1.6, 0.02)),
        "vl_welatch_1": Bit("vl_welatch_1", "WE", "D", "", (1.6, 0.02))}
CUT = 0.04                      # share of a value's size by which the cell must fail


def bit_cell(bit, corner_name="tt"):
    path = corners.liberty_path(ROOT / "build" / "lib", corner_name)
    assert path.is_file(), f"{path} is missing: run make library first"
    cell = parse_liberty(path.read_text()).get_group("cell", bit.name)
    assert cell is not None, f"{path} has no {bit.name}"
    return cell


def bit_netlist(bit):
    netlist = ROOT / "build" / "extracted" / f"{bit.name}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make library first"
    return netlist


def constraint_entry(bit, kind, edge, corner_name="tt"):
    for timing in bit_cell(bit, corner_name).get_group("pin", bit.data).get_groups("timing"):
        if str(timing["timing_type"]) == f"{kind}_falling":
            table = timing.get_group(f"{edge}_constraint")
            first = [float(value) for value in table.get_array("index_1")[0]]
            second = [float(value) for value in table.get_array("index_2")[0]]
            values = table.get_array("values")
            return float(values[first.index(bit.point[0])][second.index(bit.point[1])])
    raise AssertionError(f"no {kind}_falling on {bit.data}")


def write_then_switch(folder, bit, kind, data_rises, offset_ns):
    """Write the old bit with the enable from 0.5 ns, drop the enable with its middle at 4 ns, and switch
    the data with its middle offset_ns before (setup) or after (hold) that; return Q's end, highest and
    lowest level."""
    point = corner("tt")
    vdd = point.vdd
    data_ramp, enable_ramp = bit.point[0] / 0.6, bit.point[1] / 0.6
    middle = 4.0 - offset_ns if kind == "setup" else 4.0 + offset_ns
    old, new = (0, 1) if data_rises else (1, 0)
    deck = "\n".join([f"* {bit.name} {kind} probe"] + point.header() + [
        f".include {bit_netlist(bit)}",
        bit.instance(),
        f"vvdd vdd 0 {vdd:g}",
        f"v{bit.enable.lower()} {bit.enable.lower()} 0 pwl(0 0 0.5n 0 0.6n {vdd:g} {4 - enable_ramp / 2:.6f}n {vdd:g} "
        f"{4 + enable_ramp / 2:.6f}n 0)",
        *bit.data_sources([(0, old), (middle - data_ramp / 2, old), (middle + data_ramp / 2, new)]),
        "cq q 0 1f",
        ".option klu method=gear reltol=1e-4",
        ".control",
        "tran 2p 9n",
        "meas tran level_end find v(q) at=9n",
        "meas tran level_top max v(q) from=2n to=9n",
        "meas tran level_bottom min v(q) from=2n to=9n",
        "let q_end = level_end", "let q_top = level_top", "let q_bottom = level_bottom",
        "print q_end q_top q_bottom",
        "quit", ".endc", ".end", ""])
    tag = f"{kind}_{'rise' if data_rises else 'fall'}_{offset_ns:+.4f}"
    log = ngspice.run(deck, pathlib.Path(folder) / tag)
    levels = ngspice.printed(log, ["q_end", "q_top", "q_bottom"], folder)
    return levels["q_end"], levels["q_top"], levels["q_bottom"], vdd


def works(kind, data_rises, levels):
    """Setup: Q ends within 10% of the new value. Hold: Q ends at the written value and never
    crosses VDD/2 on the way."""
    end, top, bottom, vdd = levels
    written = (not data_rises) if kind == "hold" else data_rises
    target = vdd if written else 0.0
    if abs(end - target) > 0.1 * vdd:
        return False
    if kind == "hold":
        return (bottom > 0.5 * vdd) if written else (top < 0.5 * vdd)
    return True


@pytest.mark.parametrize("name", sorted(BITS))
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("data_rises", [True, False])
def test_bit_works_at_its_constraint_and_not_just_short_of_it(tmp_path, name, kind, data_rises):
    bit = BITS[name]
    value = constraint_entry(bit, kind, "rise" if data_rises else "fall")
    shorter = value - CUT * abs(value)
    at_value = write_then_switch(tmp_path, bit, kind, data_rises, value)
    at_shorter = write_then_switch(tmp_path, bit, kind, data_rises, shorter)
    print(f"{name} {kind} of {bit.data} {'rise' if data_rises else 'fall'}: {value * 1e3:.1f} ps; "
          f"Q at the value ends {at_value[0]:.3f} V within {at_value[2]:.3f} to {at_value[1]:.3f} V, "
          f"{CUT:.0%} short ends {at_shorter[0]:.3f} V within {at_shorter[2]:.3f} to {at_shorter[1]:.3f} V")
    assert works(kind, data_rises, at_value)
    assert not works(kind, data_rises, at_shorter)


def pulse_entry(bit, position=0, corner_name="tt"):
    for timing in bit_cell(bit, corner_name).get_group("pin", bit.enable).get_groups("timing"):
        if str(timing["timing_type"]) == "min_pulse_width":
            table = timing.get_group("rise_constraint")
            slews = [float(value) for value in table.get_array("index_1")[0]]
            return float(table.get_array("values")[0][position]), slews[position]
    raise AssertionError(f"no min_pulse_width on {bit.enable}")


def write_with_pulse(folder, bit, data, width_ns, slew_ns):
    """Hold the other value, set the data, then raise the enable for width_ns between its 50% points;
    return Q at the end."""
    point = corner("tt")
    vdd = point.vdd
    ramp = slew_ns / 0.6
    rise = 3.0 - ramp / 2
    enable = bit.enable.lower()
    deck = "\n".join([f"* {bit.name} pulse probe"] + point.header() + [
        f".include {bit_netlist(bit)}",
        bit.instance(),
        f"vvdd vdd 0 {vdd:g}",
        f"v{enable} {enable} 0 pwl(0 0 0.5n 0 0.6n {vdd:g} 1.5n {vdd:g} 1.6n 0 {rise:.6f}n 0 {rise + ramp:.6f}n {vdd:g} "
        f"{rise + width_ns:.6f}n {vdd:g} {rise + width_ns + ramp:.6f}n 0)",
        *bit.data_sources([(0, 1 - data), (2, 1 - data), (2.1, data)]),
        "cq q 0 1f",
        ".option klu method=gear reltol=1e-4",
        ".control",
        "tran 2p 8n",
        "meas tran level_end find v(q) at=8n",
        "let q_end = level_end",
        "print q_end",
        "quit", ".endc", ".end", ""])
    log = ngspice.run(deck, pathlib.Path(folder) / f"write_{data}_{width_ns:.4f}")
    return ngspice.printed(log, ["q_end"], folder)["q_end"], vdd


@pytest.mark.parametrize("name", sorted(BITS))
def test_bit_writes_at_its_pulse_width_and_not_just_short_of_it(tmp_path, name):
    bit = BITS[name]
    width, slew = pulse_entry(bit)
    shorter = width * (1 - CUT)
    outcomes = {}
    for data in (0, 1):
        for label, value in (("at", width), ("short", shorter)):
            end, vdd = write_with_pulse(tmp_path, bit, data, value, slew)
            outcomes[(data, label)] = abs(end - data * vdd) <= 0.1 * vdd
            print(f"{name} writes {data} with a {value * 1e3:.1f} ps pulse at {slew} ns slew: Q ends at {end:.3f} V")
    assert outcomes[(0, "at")] and outcomes[(1, "at")]
    assert not (outcomes[(0, "short")] and outcomes[(1, "short")])
