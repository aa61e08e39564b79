# Liberty energy and leakage against a second method

import pathlib
import re

import pytest
from liberty.parser import parse_liberty

from vigillatch.characterise import corners, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "vl_inv_1.spice"
SLEW = 0.1                      # ns, index_1 position 2
LOAD = 0.02                     # pF, index_2 position 3


def corner(name):
    return next(entry for entry in corners.read() if entry.name == name)


def inverter(name):
    path = ROOT / "build" / "lib" / f"vigillatch_{name}.lib"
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
