# rf4x4 testbench in Icarus

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "rf4x4" / "rf4x4.v"
BENCH = ROOT / "blocks" / "rf4x4" / "tb_rf4x4.v"
MODELS = sorted((ROOT / "verilog").glob("*.v"))
TIMEOUT = 60                    # s, each tool run
PASS = "rf4x4 testbench: PASS"
FAIL = re.compile(r"^rf4x4 testbench: FAIL \((\d+) errors\)$", re.M)
UNKNOWN = re.compile(r"\b[01]*[xz][01xz]*\b")
OVERLAP = "enable more than one word"
ANCHOR = "    // write a different value to every word\n"


def run(words, folder):
    """Exit status and output of a tool; a missing tool or a time-out fails the test."""
    if shutil.which(words[0]) is None:
        pytest.fail(f"{words[0]} is not on PATH")
    print("running", " ".join(str(word) for word in words), flush=True)
    try:
        result = subprocess.run([str(word) for word in words], capture_output=True, text=True, cwd=folder,
                                timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{words[0]} ran longer than {TIMEOUT} s")
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, result.stdout, output


def simulate(folder, block=None, bench=None, models=MODELS, **parameters):
    """Exit status and standard output of the bench, compiled in folder from the given texts of the
    block and the bench or the committed ones. A failed compile returns its own status."""
    block_path = folder / "rf4x4.v"
    bench_path = folder / "tb_rf4x4.v"
    block_path.write_text(BLOCK.read_text() if block is None else block)
    bench_path.write_text(BENCH.read_text() if bench is None else bench)
    overrides = [f"-Ptb_rf4x4.{name}={value}" for name, value in parameters.items()]
    status, _, output = run(["iverilog", "-gspecify", *overrides, "-o", "bench.vvp", bench_path, block_path,
                             *models], folder)
    if status != 0:
        return status, output
    status, stdout, _ = run(["vvp", "-n", "bench.vvp"], folder)
    return status, stdout


def last_line(stdout):
    lines = stdout.strip().splitlines()
    return lines[-1] if lines else ""


def assert_passes(status, stdout):
    assert status == 0
    assert last_line(stdout) == PASS
    assert "error" not in stdout
    assert not UNKNOWN.search(stdout), "an unknown value in the output"


def assert_fails(status, stdout):
    assert status != 0
    assert PASS not in stdout
    assert FAIL.search(last_line(stdout)), f"the last line is not the FAIL line: {last_line(stdout)!r}"


def swap_columns(text, first, second):
    """The block with data columns first and second swapped at every use of D."""
    mark = "@SWAP@"
    swapped = (text.replace(f"D[{first}]", mark).replace(f"D[{second}]", f"D[{first}]")
               .replace(mark, f"D[{second}]"))
    changed = sum(old != new for old, new in zip(text.splitlines(), swapped.splitlines()))
    assert changed == 6, f"{changed} lines changed, expected the two drivers and four latch bits"
    return swapped


def with_enables(lines):
    """The bench with extra enable steps ahead of the first write."""
    text = BENCH.read_text()
    assert text.count(ANCHOR) == 1, "the bench has lost its first write's comment"
    return text.replace(ANCHOR, "".join(f"    {line}\n" for line in lines) + "\n" + ANCHOR)


# Tools

def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        run(["nokit-iverilog", "-V"], tmp_path)


# Committed sources

def test_every_word_written_and_read_back(tmp_path):
    status, stdout = simulate(tmp_path)
    assert_passes(status, stdout)
    writes = re.findall(r"wrote ([01]{4}) to word (\d)$", stdout, re.M)
    print(f"{len(writes)} writes")
    assert len(writes) == 40
    assert {word for _, word in writes} == {"0", "1", "2", "3"}


# Faults in the block

@pytest.mark.parametrize("first, second", [(1, 2), (0, 3)])
def test_swapped_columns_fail(tmp_path, first, second):
    status, stdout = simulate(tmp_path, block=swap_columns(BLOCK.read_text(), first, second))
    assert_fails(status, stdout)


def test_an_open_data_pin_fails_on_the_unknown_bit(tmp_path):
    block = BLOCK.read_text()
    pin = "vl_welatch_1 word1_bit3 (.D(D[3])"
    assert block.count(pin) == 1
    status, stdout = simulate(tmp_path, block=block.replace(pin, "vl_welatch_1 word1_bit3 (.D()"))
    assert_fails(status, stdout)
    assert re.search(r"word 1 reads [xz][01]{3}", stdout)


def test_a_missing_model_fails_the_compile(tmp_path):
    models = [path for path in MODELS if path.name != "vl_stbit_1.v"]
    assert len(models) == len(MODELS) - 1
    status, output = simulate(tmp_path, models=models)
    assert status != 0
    assert PASS not in output


# Timing at the models' limits

@pytest.mark.parametrize("pulse, passes", [(378, False), (379, True)])
def test_enable_pulse_at_the_latch_width(tmp_path, pulse, passes):
    status, stdout = simulate(tmp_path, PULSE=pulse)
    (assert_passes if passes else assert_fails)(status, stdout)


@pytest.mark.parametrize("pulse, passes", [(581, False), (582, True)])
def test_data_at_the_enable_with_the_array_setup(tmp_path, pulse, passes):
    status, stdout = simulate(tmp_path, LEAD=0, PULSE=pulse)
    (assert_passes if passes else assert_fails)(status, stdout)


def test_data_at_the_enable_with_the_latch_setup(tmp_path):
    status, stdout = simulate(tmp_path, LEAD=0, PULSE=410)
    assert_fails(status, stdout)
    assert re.search(r"word [01] reads [01]*x", stdout)


# Enables one at a time

def test_overlapping_enables_fail(tmp_path):
    bench = with_enables(["WE[1] = 1'b1;", "WL[0] = 1'b1;", "#1;", "WE = 2'b00;", "WL = 2'b00;", "#REST;"])
    status, stdout = simulate(tmp_path, bench=bench)
    assert_fails(status, stdout)
    assert stdout.count(OVERLAP) == 1
    assert last_line(stdout) == "rf4x4 testbench: FAIL (1 errors)"


def test_enables_handed_over_in_one_step_pass(tmp_path):
    bench = with_enables(["WE[1] = 1'b1;", "#1;", "WE[1] = 1'b0;", "WL[0] = 1'b1;", "#1;", "WL[0] = 1'b0;",
                          "#REST;"])
    status, stdout = simulate(tmp_path, bench=bench)
    assert_passes(status, stdout)
