# Sizing bench measurements

import importlib.util
import pathlib

import numpy
import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "sizing" / "stbit_sizing.py"
spec = importlib.util.spec_from_file_location("stbit_sizing", PATH)
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def test_bisection_finds_each_copy(monkeypatch):
    # two copies with unequal boundaries, and one that never passes
    boundaries = numpy.array([0.30, 1.20, 9.0])
    tried = {}
    monkeypatch.setattr(sizing, "run_all", lambda jobs: None)

    def make_jobs(values):
        tried["values"] = values
        return []

    def read_passes():
        return tried["values"] >= boundaries

    found = sizing.bisect(make_jobs, read_passes, boundaries.shape, 0.05, 5.0, "probe")
    print(f"found {found}")
    resolution = (5.0 - 0.05) / 2 ** sizing.STEPS
    assert found[0] == pytest.approx(0.30, abs=resolution)
    assert found[1] == pytest.approx(1.20, abs=resolution)
    assert found[0] >= 0.30 and found[1] >= 1.20
    assert numpy.isinf(found[2])
