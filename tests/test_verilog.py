# Verilog models: supplies, timing checks and the guard that Icarus runs

import re
import shutil
import subprocess

import pytest

from vigillatch import cells, verilog
from vigillatch.characterise import latch, liberty, run
from vigillatch.characterise.corners import Corner
from vigillatch.characterise.waveform import Edge

VDD = 3.3
TT = Corner("tt", "tt", VDD, 25.0)
STORE = "#1000 WL = 1; #1000 WL = 0; #5000"


def flat(value_ps):
    return [[value_ps * 1e-12] * 3 for _ in range(3)]


def delays(delay_ps):
    return [[Edge(delay_ps * 1e-12, 50e-12, 3e-15 * VDD, 300e-15) for _ in range(7)] for _ in range(7)]


def bit_library(tmp_path, setup=(300, 260), hold=(-250, -200), pulse=280):
    """Liberty of vl_stbit_1 and vl_fill_1 with flat constraint tables, (rise, fall) of BL in ps."""
    result = run.Result()
    result.leakage = {liberty.when_text(state): 1.0 for state in latch.leakage_states(cells.logic("vl_stbit_1").latch)}
    result.capacitance = {"WL": (0.003, 0.003), "BL": (0.001, 0.001), "BL_N": (0.001, 0.001)}
    result.tables = {"WL": {"vdd": VDD, "rise": delays(900), "fall": delays(950)},
                     "BL": {"vdd": VDD, "rise": delays(700), "fall": delays(750)}}
    result.constraints = {("setup", "rise"): flat(setup[0]), ("setup", "fall"): flat(setup[1]),
                          ("hold", "rise"): flat(hold[0]), ("hold", "fall"): flat(hold[1])}
    result.pulse = [pulse * 1e-12] * 3
    circuit, _ = cells.describe("vl_stbit_1")
    body = liberty.latch_cell("vl_stbit_1", 40.0, cells.logic("vl_stbit_1"), circuit, result)
    fill = liberty.physical_cell("vl_fill_1", 3.6, "fill")
    path = tmp_path / "bit_tt.lib"
    path.write_text(liberty.library("bit_tt", TT, [("vl_stbit_1", body, 1), ("vl_fill_1", fill, None)],
                                    constraints=True))
    return path


def bit_model(tmp_path, **values):
    library = verilog.read_library(bit_library(tmp_path, **values))
    path = tmp_path / "vl_stbit_1.v"
    path.write_text("\n".join(verilog.module("vl_stbit_1", library, ["WL", "BL", "BL_N", "Q"])))
    return path


def tool(*words, cwd):
    """Output of a tool that must be on PATH and must exit cleanly."""
    assert shutil.which(words[0]), f"{words[0]} is not on PATH"
    result = subprocess.run(words, capture_output=True, text=True, cwd=cwd, timeout=120,
                            stdin=subprocess.DEVNULL)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, f"{words[0]} exited with {result.returncode}"
    return result.stdout + result.stderr


def stored(tmp_path, model, steps):
    """Q of vl_stbit_1 in Icarus 5 ns after steps, which start from a stored 0 with WL low."""
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ps/1ps",
        "module bench;",
        "  reg WL = 0, BL = 0;",
        "  wire Q;",
        "  vl_stbit_1 dut (.WL(WL), .BL(BL), .BL_N(~BL), .Q(Q));",
        "  initial begin",
        f"    {STORE};",
        f"    {steps};",
        '    #5000 $display("Q=%b", Q);',
        "    $finish;",
        "  end",
        "endmodule", ""]))
    tool("iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", str(model), cwd=tmp_path)
    found = re.findall(r"^Q=([01xz])$", tool("vvp", "-n", "bench.vvp", cwd=tmp_path), re.M)
    assert len(found) == 1
    return found[0]


# units and supplies

@pytest.mark.parametrize("value, expected", [(0.2822, 282), (-0.2526, -253), (0.0004, 0), (1.5, 1500)])
def test_times_are_whole_picoseconds(value, expected):
    assert verilog.picoseconds(value) == expected


def test_supplies_are_ports_only_under_use_power_pins(tmp_path):
    library = verilog.read_library(bit_library(tmp_path))
    lines = verilog.module("vl_stbit_1", library, ["WL", "BL", "BL_N", "Q"])
    text = "\n".join(lines)
    print(text)
    assert "module vl_stbit_1 (WL, BL, BL_N, Q\n`ifdef USE_POWER_PINS\n  , VDD, VSS\n`endif\n  );" in text
    assert "`ifdef USE_POWER_PINS\n  inout VDD;\n  inout VSS;\n`endif" in text

    fill = "\n".join(verilog.module("vl_fill_1", library, [], ("VDD", "VSS")))
    print(fill)
    assert "module vl_fill_1 (\n`ifdef USE_POWER_PINS\n  VDD, VSS\n`endif\n  );" in fill
    assert "always" not in fill and "assign" not in fill and "notifier" not in fill


def test_supplies_connect_when_defined(tmp_path):
    library = verilog.read_library(bit_library(tmp_path))
    (tmp_path / "vl_fill_1.v").write_text("\n".join(verilog.module("vl_fill_1", library, [], ("VDD", "VSS"))))
    (tmp_path / "bench.v").write_text("module bench; wire vdd, vss; vl_fill_1 dut (.VDD(vdd), .VSS(vss)); endmodule\n")
    tool("iverilog", "-DUSE_POWER_PINS", "-o", "with.vvp", "bench.v", "vl_fill_1.v", cwd=tmp_path)
    # without the define the module has no such port
    result = subprocess.run(["iverilog", "-o", "without.vvp", "bench.v", "vl_fill_1.v"], cwd=tmp_path,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(result.stdout, result.stderr)
    assert result.returncode != 0


# timing checks

def test_each_data_edge_takes_its_own_table(tmp_path):
    text = bit_model(tmp_path).read_text()
    print(text)
    assert "    $setuphold(negedge WL, posedge BL, 300, -250, notifier);" in text
    assert "    $setuphold(negedge WL, negedge BL, 260, -200, notifier);" in text
    assert "    $setuphold(negedge WL, posedge BL_N, 260, -200, notifier);" in text
    assert "    $setuphold(negedge WL, negedge BL_N, 300, -250, notifier);" in text
    assert "    $width(posedge WL, 280, 0, notifier);" in text
    assert "  always @(notifier) IQ = 1'bx;" in text
    assert "closed" not in text


def test_checks_that_close_on_two_edges_fail(tmp_path):
    path = bit_library(tmp_path)
    text = path.read_text()
    at = text.index("pin (BL_N)")
    path.write_text(text[:at] + text[at:].replace("_falling;", "_rising;", 2))
    with pytest.raises(ValueError, match="one enable edge"):
        verilog.module("vl_stbit_1", verilog.read_library(path), ["WL", "BL", "BL_N", "Q"])


@pytest.mark.parametrize("hold", [(-250, -200), (40, 30)])
def test_yosys_reads_the_model_without_warning(tmp_path, hold):
    model = bit_model(tmp_path, hold=hold)
    for define in ([], ["-DUSE_POWER_PINS"]):
        output = tool("yosys", "-p", f"read_verilog -specify {' '.join(define)} {model}; hierarchy -top vl_stbit_1",
                      cwd=tmp_path)
        assert not re.search("warning|error", output, re.I)


# the guard that Icarus runs

@pytest.mark.parametrize("width, expected", [(280, "1"), (279, "x")])
def test_short_pulse_makes_q_unknown(tmp_path, width, expected):
    steps = f"BL = 1; #1000 WL = 1; #{width} WL = 0"
    assert stored(tmp_path, bit_model(tmp_path), steps) == expected


@pytest.mark.parametrize("setup", [(300, 260), (260, 300)])
@pytest.mark.parametrize("rises", [True, False])
@pytest.mark.parametrize("short", [0, 1])
def test_late_data_makes_q_unknown(tmp_path, setup, rises, short):
    model = bit_model(tmp_path, setup=setup)
    first = "" if rises else "BL = 1; #1000 WL = 1; #1000 WL = 0; #5000 "
    steps = f"{first}WL = 1; #2000 BL = {int(rises)}; #{setup[0 if rises else 1] - short} WL = 0"
    assert stored(tmp_path, model, steps) == ("x" if short else str(int(rises)))


@pytest.mark.parametrize("hold", [(40, 30), (30, 40)])
@pytest.mark.parametrize("rises", [True, False])
@pytest.mark.parametrize("short", [0, 1])
def test_data_inside_a_positive_hold_makes_q_unknown(tmp_path, hold, rises, short):
    model = bit_model(tmp_path, hold=hold)
    text = model.read_text()
    assert "  always @(negedge WL) closed = $realtime;" in text
    first = "" if rises else "BL = 1; #1000 WL = 1; #1000 WL = 0; #5000 "
    steps = f"{first}WL = 1; #2000 WL = 0; #{hold[0 if rises else 1] - short} BL = {int(rises)}"
    assert stored(tmp_path, model, steps) == ("x" if short else str(1 - int(rises)))


def test_notifier_makes_q_unknown(tmp_path):
    model = bit_model(tmp_path)
    steps = "BL = 1; #1000 WL = 1; #2000 WL = 0; #5000 dut.notifier = 1"
    assert stored(tmp_path, model, steps) == "x"
