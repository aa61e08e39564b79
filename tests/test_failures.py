# Failing-sample report

import shutil
import pathlib

import pytest

from vigillatch.benches import failures

ROOT = pathlib.Path(__file__).resolve().parent.parent


def tree(tmp_path, values):
    """A project with runs of stbit_storage at tt, one a sample, printing the given SNM."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    for name in failures.CONFIGS:
        (tmp_path / "build" / "signoff" / name / "spec").mkdir(parents=True)
    for seed, value in enumerate(values, start=1):
        run = tmp_path / "build" / "signoff" / "vigillatch" / "spec" / "stbit_storage" / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        (run / "header.spice").write_text(f"* tt sample {seed}\n.option seed={seed}\n")
        if value is not None:
            (run / "command.log").write_text(f"snm_min_vdd = {value}\npower_up_ok = 1\nretains_0v20 = 1\n")
    return tmp_path


@pytest.mark.parametrize("values", [(0.449, 0.451), (0.451, 0.449)])
def test_sample_just_under_the_limit_is_listed(tmp_path, values):
    text = failures.report(tree(tmp_path, values))
    print(text)
    seed = values.index(0.449) + 1
    assert f"| hold_snm_stbit | tt_sample_{seed} | {seed} | 0.449 |" in text
    assert "0.451" not in text


def test_clean_run_says_so(tmp_path):
    text = failures.report(tree(tmp_path, (0.6, 0.61)))
    print(text)
    assert text.startswith("No sample misses its row")


def test_run_without_a_log_is_listed(tmp_path):
    text = failures.report(tree(tmp_path, (0.6, None)))
    print(text)
    assert "| tt_sample_2 | 2 | no value |" in text


def test_garbled_log_fails(tmp_path):
    root = tree(tmp_path, (0.6,))
    log = root / "build" / "signoff" / "vigillatch" / "spec" / "stbit_storage" / "tt_sample_1" / "command.log"
    log.write_text("snm_min_vdd = 0.6x\n")
    with pytest.raises(failures.ReportError, match="unreadable"):
        failures.report(root)


def test_no_runs_fail(tmp_path):
    with pytest.raises(failures.ReportError):
        failures.report(tree(tmp_path, ()))
    assert failures.main(["--root", str(tmp_path / "nowhere")]) == 1
