# Signoff cell lists against the registry

import types

import pytest

from vigillatch import cells, listing

MAIN = listing.MAIN.read_text()
SKEW = listing.SKEW.read_text()
PENDING = listing.PENDING.read_text()


def differences(main=MAIN, skew=SKEW, pending=PENDING):
    return listing.differences(main, skew, pending, list(cells.CELLS), list(cells.BITS))


def without(text, name):
    """A copy of a configuration whose [library] cells list leaves out one name."""
    line = next(line for line in text.splitlines() if line.startswith("cells = ["))
    names = [word.strip('" ') for word in line[len("cells = ["):-1].split(",")]
    kept = ", ".join(f'"{word}"' for word in names if word != name)
    assert len(kept) < len(line)
    return text.replace(line, f"cells = [{kept}]")


def with_added(text, name):
    line = next(line for line in text.splitlines() if line.startswith("cells = ["))
    return text.replace(line, f'{line[:-1]}, "{name}"]')


def test_project_lists_match_registry():
    print("checking the signoff cell lists and signoff/pending against the registry")
    assert listing.check() == []


def test_every_cell_module_is_registered(tmp_path):
    assert listing.unregistered() == []
    for path in listing.MODULES.glob("*.py"):
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / "inv_4.py").write_text("NAME = \"vl_inv_4\"\n")
    assert listing.unregistered(tmp_path) == ["inv_4"]


def test_every_bit_is_in_the_skewed_list_and_only_bits():
    assert set(listing.library_cells(SKEW, "skew")) == set(cells.BITS)


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_main_list_missing_one_cell_fails(name):
    found = differences(main=without(MAIN, name))
    assert found == [f"vigillatch.toml: {name} is in the registry but not in [library] cells"]


@pytest.mark.parametrize("name", list(cells.BITS))
def test_skewed_list_missing_one_bit_fails(name):
    found = differences(skew=without(SKEW, name))
    assert found == [f"vigillatch_skew.toml: {name} is in the registry but not in [library] cells"]


def test_skewed_list_with_a_cell_that_is_no_bit_fails():
    found = differences(skew=with_added(SKEW, "vl_inv_1"))
    assert found == ["vigillatch_skew.toml: vl_inv_1 is in [library] cells but not among the registry's bits"]


def test_main_list_with_a_cell_outside_the_registry_fails():
    found = differences(main=with_added(MAIN, "vl_nocell_1"))
    assert found == ["vigillatch.toml: vl_nocell_1 is in [library] cells but not among the registry's cells"]


def test_planned_cell_in_the_registry_fails():
    found = differences(pending=PENDING + "plan:cell:vl_stbit_1    not built yet\n")
    assert found == ["pending: vl_stbit_1 is in the registry but still has a plan:cell: row"]


def test_planned_cells_are_read():
    assert "vl_inv_4" in listing.planned_cells(PENDING, "pending")
    assert listing.planned_cells("plan:bench:x    not built yet\n", "pending") == []


def test_cell_listed_twice_fails():
    with pytest.raises(listing.ListError, match="listed twice"):
        differences(main=with_added(MAIN, "vl_inv_1"))


@pytest.mark.parametrize("text", ["[library\ncells = [", "[library]\nrow = true\n", "[library]\ncells = [1, 2]\n", ""])
def test_garbled_or_listless_configuration_fails(text):
    with pytest.raises(listing.ListError):
        differences(main=text)


@pytest.mark.parametrize("row", ["plan:cell:    not built yet", "plan:cell:vl_inv_4",
                                 "plan:cell:vl_inv_4,vl_buf_2    two cells on one row"])
def test_garbled_plan_row_fails(row):
    with pytest.raises(listing.ListError, match="plan:cell: row"):
        differences(pending=PENDING + row + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(listing.ListError, match="nolist"):
        listing.check(pending=tmp_path / "nolist")


def test_bit_module_stating_part_of_a_bit_is_refused():
    full = {name: () for name in cells.BIT_FACTS}
    assert cells.is_bit(types.SimpleNamespace(NAME="vl_inv_1")) is False
    assert cells.is_bit(types.SimpleNamespace(NAME="vl_bit_1", **full)) is True
    for left_out in cells.BIT_FACTS:
        partial = {name: () for name in cells.BIT_FACTS if name != left_out}
        with pytest.raises(ValueError, match=left_out):
            cells.is_bit(types.SimpleNamespace(NAME="vl_bit_1", **partial))
