# Storage figures of two runs

import pytest

from vigillatch.benches import failures, samples


def tree(root, values, corner="tt"):
    """Runs of stbit_storage at one corner, one a sample, printing the given SNM."""
    for seed, value in enumerate(values, start=1):
        run = root / "build" / "signoff" / "vigillatch" / "spec" / "stbit_storage" / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        (run / "header.spice").write_text(f"* {corner} sample {seed}\n.option seed={seed}\n")
        if value is not None:
            (run / "command.log").write_text(f"snm_min_vdd = {value}\npower_up_ok = 1\n")
    return root


@pytest.mark.parametrize("after", [(0.60, 0.62), (0.62, 0.60)])
def test_largest_change_of_one_sample_in_both_orders(tmp_path, after):
    before = samples.collect(tree(tmp_path / "before", (0.61, 0.61)))
    rows = samples.compare(before, samples.collect(tree(tmp_path / "after", after)))
    print(samples.table(rows))
    snm = next(row for row in rows if row[2] == "snm_min_vdd")
    assert snm[3] == 2 and snm[6] == pytest.approx(0.01)
    assert snm[5][0] == pytest.approx(0.60) and snm[5][3] == pytest.approx(0.62)
    assert snm[5][1] == pytest.approx(0.61) and snm[5][2] == pytest.approx(0.01)


def test_runs_with_other_samples_fail(tmp_path):
    before = samples.collect(tree(tmp_path / "before", (0.61, 0.61)))
    after = samples.collect(tree(tmp_path / "after", (0.61,)))
    with pytest.raises(failures.ReportError, match="different samples"):
        samples.compare(before, after)


def test_sample_that_printed_nothing_fails(tmp_path):
    with pytest.raises(failures.ReportError, match="printed nothing"):
        samples.collect(tree(tmp_path, (0.61, None)))


def test_garbled_line_and_missing_run_fail(tmp_path):
    root = tree(tmp_path / "garbled", (0.61,))
    (root / "build/signoff/vigillatch/spec/stbit_storage/tt_sample_1/command.log").write_text("snm_min_vdd = x\n")
    with pytest.raises(failures.ReportError, match="unreadable"):
        samples.collect(root)
    with pytest.raises(failures.ReportError, match="no sample runs"):
        samples.collect(tmp_path / "empty")
