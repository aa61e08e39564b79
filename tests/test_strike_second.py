# Strike bench against fixed charges

import pathlib

import pytest

from vigillatch import ngspice
from vigillatch.benches import bench, strike
from vigillatch.characterise import corners

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "vl_welatch_1"
# the strike that set the least charge of vl_welatch_1 at ss in the bench's runs (doc/strike.md)
LEAST = strike.Strike("a", 1, "down")


@pytest.fixture(scope="module")
def slow():
    return {corner.name: corner for corner in corners.read()}["ss"]


def fixed_deck(header, netlist, vdd, charge, direction):
    """vl_welatch_1 holding 1 with D opposing it, struck once on A with a fixed
    charge, judged by Q at the check with a largest step of 5 ps."""
    ports, body = bench.subcircuit(netlist.read_text(), CELL)
    assert ports == ["D", "WE", "Q", "VDD", "VSS"]
    peak = charge * 1e-15 / (strike.FALL - strike.RISE)
    ends = "a 0" if direction == "down" else "0 a"
    return "\n".join([
        "* vl_welatch_1 struck with a fixed charge", f".include {header}",
        f".subckt probe D WE Q VDD VSS a b\n{body}.ends probe",
        f"vdd vdd 0 {vdd:g}", "vd d 0 0", "vwe we 0 0", "xbit d we q vdd 0 a b probe",
        f".nodeset v(a)={vdd:g} v(b)=0",
        f"istrike {ends} exp(0 {peak:.6g} {strike.START:g} {strike.RISE:g} {strike.START:g} {strike.FALL:g})",
        ".control", f"tran 1p {strike.CHECK:g} 0 5p", f"meas tran held_q find v(q) at={strike.CHECK * 0.999:g}",
        "quit", ".endc", ".end", ""])


def test_critical_charge_against_fixed_charges(tmp_path, slow):
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f"* {slow.name} nominal", *slow.header()]) + "\n")
    [found] = strike.strike_run(CELL, header, netlist, tmp_path / "bench", slow.vdd, ROOT / "build" / "gds",
                                only=[LEAST])
    print(f"{CELL}, nominal {slow.name}: the bench puts {LEAST.name()} at {found.charge:.2f} fC")

    # a charge 5% under the figure keeps the bit, 5% over flips it, and the other direction never does
    for share, direction, flips in ((0.95, "down", False), (1.05, "down", True), (1.05, "up", False)):
        folder = tmp_path / f"{direction}_{share}"
        log = ngspice.run(fixed_deck(header.resolve(), netlist, slow.vdd, share * found.charge, direction), folder)
        q = ngspice.printed(log, ["held_q"], folder)["held_q"]
        print(f"  {share} times, struck {direction}: Q at {q:.3f} V")
        assert (q < slow.vdd / 2) == flips
