# Committed views read by OpenSTA, Yosys, Icarus and OpenROAD

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from vigillatch import cells, kit
from vigillatch.characterise import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBERTY = [ROOT / "lib" / f"{corners.liberty_name(corner)}.lib" for corner in corners.read()]
MODELS = [ROOT / "verilog" / f"{name}.v" for name in cells.CELLS]
CELL_LEFS = [ROOT / "lef" / f"{name}.lef" for name in cells.CELLS]
SITE_LEF = ROOT / "lef" / "vl_site.lef"
TECH_LEF = kit.path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
LATCHES = [name for name in cells.CELLS if cells.logic(name).latch]
TIMEOUT = 120                   # s, each tool run
PROBLEM = re.compile("error|warning", re.IGNORECASE)

# Lines that mention an error or a warning and are accepted, each with its reason
LISTED = {
    "iverilog": [(r"warning: Timing checks are not supported\.",
                  "Icarus 13 does not implement timing checks, and the model's body guard stands in")],
}


class ToolFailure(AssertionError):
    pass


def run_tool(words, listed=(), cwd=None, timeout=TIMEOUT):
    """Output of a tool run; a missing tool, a non-zero exit, a time-out or a line with an error or
    a warning that listed does not match fails."""
    if shutil.which(words[0]) is None:
        raise ToolFailure(f"{words[0]} is not on PATH")
    print("running", " ".join(str(word) for word in words), flush=True)
    try:
        result = subprocess.run([str(word) for word in words], capture_output=True, text=True, cwd=cwd,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ToolFailure(f"{words[0]} ran longer than {timeout} s") from None
    output = result.stdout + result.stderr
    print(output)
    if result.returncode != 0:
        raise ToolFailure(f"{words[0]} exited with {result.returncode}")
    unlisted = [line for line in output.splitlines()
                if PROBLEM.search(line) and not any(re.search(pattern, line) for pattern, _ in listed)]
    if unlisted:
        raise ToolFailure(f"{words[0]} printed {len(unlisted)} unlisted lines, the first: {unlisted[0]}")
    return output


def names(paths):
    return [path.name for path in paths]


# the scanner

def python(code):
    return [sys.executable, "-c", code]


def test_scanner_passes_clean_output():
    assert "done" in run_tool(python("print('done')"))


@pytest.mark.parametrize("line", ["Warning: probe", "an error in line 3", "ERROR: probe", "[WARNING X-1] probe"])
def test_scanner_fails_an_unlisted_line(line):
    with pytest.raises(ToolFailure, match="unlisted"):
        run_tool(python(f"import sys; print({line!r}, file=sys.stderr)"))


def test_scanner_passes_a_listed_line():
    listed = [(r"Warning: probe$", "the probe prints it")]
    run_tool(python("print('Warning: probe')"), listed)
    with pytest.raises(ToolFailure, match="unlisted"):
        run_tool(python("print('Warning: probe 2')"), listed)


def test_scanner_fails_a_non_zero_exit():
    with pytest.raises(ToolFailure, match="exited with 3"):
        run_tool(python("import sys; sys.exit(3)"))


def test_scanner_fails_a_missing_tool():
    with pytest.raises(ToolFailure, match="not on PATH"):
        run_tool(["nokit-reader", "--version"])


def test_scanner_fails_a_time_out():
    with pytest.raises(ToolFailure, match="longer than"):
        run_tool(python("import time; time.sleep(5)"), timeout=0.5)


# the committed files

def test_every_view_and_no_other_is_committed():
    for folder, paths in (("lib", LIBERTY), ("verilog", MODELS), ("lef", CELL_LEFS + [SITE_LEF])):
        print(folder, names(paths))
        assert sorted((ROOT / folder).iterdir()) == sorted(paths)
    assert TECH_LEF.is_file()


# OpenSTA and Yosys read the Liberty

@pytest.mark.parametrize("path", LIBERTY, ids=names(LIBERTY))
def test_opensta_reads_the_liberty(tmp_path, path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f'puts "read [get_name [get_libs {path.stem}]] with '
                      f'[llength [get_lib_cells {path.stem}/*]] cells"\n')
    output = run_tool(["sta", "-no_init", "-exit", script], cwd=tmp_path)
    assert f"read {path.stem} with {len(cells.CELLS)} cells" in output


@pytest.mark.parametrize("path", LIBERTY, ids=names(LIBERTY))
def test_yosys_reads_the_liberty(tmp_path, path):
    output = run_tool(["yosys", "-p", f"read_liberty -lib {path}"], cwd=tmp_path)
    assert f"Imported {len(cells.CELLS)} cell types from liberty file." in output


# Yosys and Icarus read the Verilog

@pytest.mark.parametrize("power", [False, True], ids=["signals", "power pins"])
@pytest.mark.parametrize("path", MODELS, ids=names(MODELS))
def test_yosys_reads_the_model(tmp_path, path, power):
    define = "-DUSE_POWER_PINS " if power else ""
    output = run_tool(["yosys", "-p", f"read_verilog -specify {define}{path}; hierarchy -top {path.stem}"],
                      cwd=tmp_path)
    assert f"Generating RTLIL representation for module `\\{path.stem}'." in output


def width_of(text, enable):
    """The $width limit of the enable in a model, in the model's time unit."""
    found = re.findall(rf"\$width\(posedge {enable}, (\d+), 0, notifier\);", text)
    assert len(found) == 1, f"no single $width of {enable}"
    return int(found[0])


def latch_bench(name, width):
    """A testbench that writes 1 and 0, reads Q after each write, and then writes 1 with a pulse
    1 ps shorter than the width, which must leave Q unknown."""
    storage = cells.logic(name).latch
    enable, data = storage.enable, storage.data
    ports = [f".{enable}({enable})", f".{data}({data})", f".{storage.output}(Q)"]
    if storage.complement:
        ports.insert(2, f".{storage.complement}(~{data})")
    steps = []
    for label, value, pulse in (("write 1", 1, width), ("write 0", 0, width), ("short 1", 1, width - 1)):
        steps += [f"    {data} = {value}; #1000 {enable} = 1; #{pulse} {enable} = 0; #5000",
                  f'    $display("{label} Q=%b", Q);']
    return "\n".join(["`timescale 1ps/1ps",
                      "module bench;",
                      f"  reg {enable} = 0, {data} = 0;",
                      "  wire Q;",
                      f"  {name} dut ({', '.join(ports)});",
                      "  initial begin",
                      *steps,
                      "    $finish;",
                      "  end",
                      "endmodule", ""])


@pytest.mark.parametrize("name", LATCHES)
def test_icarus_writes_reads_and_refuses_a_short_pulse(tmp_path, name):
    storage = cells.logic(name).latch
    model = ROOT / "verilog" / f"{name}.v"
    (tmp_path / "bench.v").write_text(latch_bench(name, width_of(model.read_text(), storage.enable)))
    run_tool(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", *MODELS], LISTED["iverilog"], cwd=tmp_path)
    output = run_tool(["vvp", "-n", "bench.vvp"], cwd=tmp_path)
    found = dict(re.findall(r"^(write 1|write 0|short 1) Q=([01xz])$", output, re.M))
    print(found)
    assert found == {"write 1": "1", "write 0": "0", "short 1": "x"}


def test_icarus_reads_every_model_with_power_pins(tmp_path):
    run_tool(["iverilog", "-gspecify", "-DUSE_POWER_PINS", "-o", "models.vvp", *MODELS], LISTED["iverilog"],
             cwd=tmp_path)


# OpenROAD reads the LEF

@pytest.mark.parametrize("path", CELL_LEFS, ids=names(CELL_LEFS))
def test_openroad_reads_the_lef(tmp_path, path):
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_lef {lef}\n" for lef in (TECH_LEF, SITE_LEF, path)))
    output = run_tool(["openroad", "-no_init", "-exit", script], cwd=tmp_path)
    assert f"LEF file: {path}, created 1 library cells" in output
