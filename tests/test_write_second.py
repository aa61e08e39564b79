# Write bench against fixed pulses

import pathlib

import pytest

from vigillatch import cells
from vigillatch.benches import write
from vigillatch.cells import welatch_1
from vigillatch.characterise import corners

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def slow():
    return {corner.name: corner for corner in corners.read()}["ss"]


def netlist(cell, folder):
    """The extracted netlist, or the schematic of vl_welatch_1 until its layout is drawn."""
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if extracted.is_file() and "extracted" in extracted.read_text().partition("\n")[0]:
        return extracted, "extracted"
    if cell != "vl_welatch_1":
        pytest.fail(f"{extracted} is missing; run make first")
    path = folder / f"{cell}.spice"
    path.write_text(welatch_1.circuit().netlist())
    return path, "schematic"


@pytest.mark.parametrize("cell", sorted(cells.WRITE_PORTS))
def test_write_time_against_fixed_pulses(tmp_path, slow, cell):
    path, kind = netlist(cell, tmp_path)
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f"* {slow.name} nominal", *slow.header()]) + "\n")
    times = write.write_sample(cell, header, path, tmp_path / "bench", slow.vdd, "")
    print(f"{cell}, {kind} netlist, nominal {slow.name}: write of 1 {times[1] * 1e12:.1f} ps, "
          f"of 0 {times[0] * 1e12:.1f} ps")

    # a pulse 10% shorter than each write time keeps the old value, 10% longer writes the new one
    ports, cards = write.prepare(cell, header, path, tmp_path / "pulses", "")
    for value, time in times.items():
        for share, writes in ((0.9, False), (1.1, True)):
            folder = tmp_path / "pulses" / f"write{value}_{share}"
            result = write.pulse_writes(cell, cards, path, ports, folder, slow.vdd, value, share * time)
            print(f"  write of {value}, pulse of {share} times {time * 1e12:.1f} ps: "
                  f"{'written' if result else 'old value kept'}")
            assert result == writes
