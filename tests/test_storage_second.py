# Storage bench against a noise-source flip

import pathlib
import re

import numpy
import pytest

from vigillatch import cells, kit, ngspice
from vigillatch.benches import storage

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "vl_stbit_1.spice"
MODELS = kit.path("libs.tech", "ngspice", "models")
VDD = 3.3
# samples whose lobes differ, one in each order; seed 10017 was such a sample before the pin
# changes moved the right half of the bit, and its lobes now lie 0.9 mV apart
SEEDS = [pytest.param(10017, marks=pytest.mark.xfail(
             strict=True, reason="listed miss: the lobes of this sample no longer differ by more than 12 mV")),
         10019, 10025]
STEP = 0.002


def write_header(folder, seed):
    path = folder / "header.spice"
    path.write_text(f".lib {MODELS}/cornerMOShv.lib mos_tt_mismatch\n.option seed={seed}\n.temp 25\n.param vdd={VDD}\n")
    return path


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return write_header(tmp_path_factory.mktemp("header"), 10017)


def noise_copy(text):
    """The bit with each gate's input split from the other gate's output, so that a
    noise source can sit in series with it."""
    ports, body = storage.subcircuit(text, "vl_stbit_1")
    halves = {"a": {"b", "xb", "yb"}, "b": {"a", "xa", "ya"}}
    lines = []
    for line in body.splitlines():
        words = line.split()
        if line[:1] in "Xx" and words[2] in halves and {words[1], words[3]} & halves[words[2]]:
            words[2] += "_in"
        lines.append(" ".join(words))
    return f".subckt noisy {' '.join(ports)} a b a_in b_in\n" + "\n".join(lines) + "\n.ends noisy\n"


def flip_deck(header, text, a_high):
    """Equal noise sources against the held state, swept up until the bit flips."""
    sign = 1 if a_high else -1
    a, b = (VDD, 0) if a_high else (0, VDD)
    return "\n".join([
        "* noise-source flip", f".include {header}", noise_copy(text),
        f"vvdd vdd 0 {VDD}", "vvss vss 0 0", "vwl wl 0 0", f"vbl bl 0 {b}", f"vbln bln 0 {a}",
        "xbit wl bl bln q vdd vss a b a_in b_in noisy",
        "vn n 0 0", f"ea a_in a n 0 {-sign}", f"eb b_in b n 0 {sign}",
        f".nodeset v(a)={a} v(b)={b}",
        ".option itl1=500 itl2=500",
        ".control", "set wr_singlescale", f"dc vn 0 {VDD} {STEP}", "wrdata flip.txt v(a)", "quit", ".endc", ".end", ""])


def flip_noise(folder, header, a_high):
    """Least noise voltage that flips the bit out of its held state."""
    ngspice.run(flip_deck(header, NETLIST.read_text(), a_high), folder, stepping=True)
    data = ngspice.waveform(folder / "flip.txt", 1)
    noise, level = data[:, 0], data[:, 1]
    held = level > VDD / 2 if a_high else level < VDD / 2
    if not held[0] or held.all():
        raise AssertionError(f"{folder}: the bit starts off its state or never flips")
    return noise[numpy.argmin(held)]


@pytest.mark.parametrize("seed", SEEDS)
def test_lobes_against_noise_flip(tmp_path, seed):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make library first"
    print(f"vl_stbit_1 extracted, tt, seed {seed}")
    header = write_header(tmp_path, seed)
    figures = storage.storage_sample("vl_stbit_1", header, NETLIST, tmp_path / "bench", VDD, str(seed),
                                     cache=tmp_path / "cache")
    high, low = figures["snm_a_high_vdd"] * VDD, figures["snm_a_low_vdd"] * VDD
    flip_high = flip_noise(tmp_path / "flip_high", header, True)
    flip_low = flip_noise(tmp_path / "flip_low", header, False)
    print(f"lobes {high:.4f} and {low:.4f} V, noise flips at {flip_high:.4f} and {flip_low:.4f} V")

    # each lobe matches the noise that flips its own state, closer than the two lobes differ
    assert high == pytest.approx(flip_high, abs=0.006)
    assert low == pytest.approx(flip_low, abs=0.006)
    assert abs(high - low) > 0.012 and (high > low) == (flip_high > flip_low)


def hold_deck(header, text, vdd, a_high, stop):
    """The bit left alone from one state at a low supply."""
    probe, _ = storage.probe_netlist(text, "vl_stbit_1", cells.LOOPS["vl_stbit_1"])
    high, low = (vdd, 0.0) if a_high else (0.0, vdd)
    return "\n".join([
        "* transient hold", f".include {header}", probe,
        f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vwl wl 0 0", f"vbl bl 0 {low:g}", f"vbln bln 0 {high:g}",
        "xbit wl bl bln q vdd vss a b xa ya xb yb vl_stbit_1_probe",
        f".ic v(a)={high:g} v(xa)={high:g} v(ya)={high:g} v(b)={low:g} v(xb)={low:g} v(yb)={low:g}",
        ".option gmin=1e-18 abstol=1e-18 method=gear",
        ".control", "set wr_singlescale", f"tran {stop / 1000:g} {stop:g} uic", "wrdata hold.txt v(a) v(b)",
        "quit", ".endc", ".end", ""])


def held_after(folder, header, vdd, a_high, stop=10.0):
    """Whether A and B keep their order and half their starting split after stop seconds."""
    ngspice.run(hold_deck(header, NETLIST.read_text(), vdd, a_high, stop), folder, stepping=True)
    a, b = ngspice.waveform(folder / "hold.txt", 2)[-1, 1:]
    split = (a - b) if a_high else (b - a)
    print(f"  {vdd:.4f} V from A {'high' if a_high else 'low'}: A {a * 1e3:.1f} mV, B {b * 1e3:.1f} mV")
    return split > 0.5 * vdd


def test_retention_supply_against_transient_hold(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make library first"
    nominal = tmp_path / "nominal.spice"
    nominal.write_text(f".lib {MODELS}/cornerMOShv.lib mos_tt\n.temp 25\n.param vdd={VDD}\n")
    found = storage.retention_run("vl_stbit_1", nominal, NETLIST, tmp_path / "bisection", VDD)
    print(f"retention supply {found:.4f} V")

    # both states hold for 10 s at 1.05 times the supply, and one is lost 10% under it
    assert held_after(tmp_path / "above_high", nominal, 1.05 * found, True)
    assert held_after(tmp_path / "above_low", nominal, 1.05 * found, False)
    assert not (held_after(tmp_path / "below_high", nominal, 0.9 * found, True)
                and held_after(tmp_path / "below_low", nominal, 0.9 * found, False))
