# Model cards and the cached mismatch check

import shutil

import pytest

from vigillatch import kit, ngspice
from vigillatch.benches import mismatch

MODELS = kit.path("libs.tech", "ngspice", "models")
HV = ["sg13_hv_nmos", "sg13_hv_pmos"]
LV = ["sg13_lv_nmos", "sg13_lv_pmos"]


def header(section, seed=5, folder=MODELS, lv=False):
    lines = ["* tt sample 5"]
    if lv:
        lines.append(f".lib {folder}/cornerMOSlv.lib {section}")
    lines.append(f".lib {folder}/cornerMOShv.lib {section}")
    lines.append(f".include {folder}/sg13g2_bondpad.lib")
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines + [".temp 25", ".param vdd=3.3", ""])


@pytest.fixture
def counted(monkeypatch):
    """ngspice runs made by the check, counted."""
    runs = []
    original = ngspice.run

    def run(deck, folder, **options):
        runs.append(folder)
        return original(deck, folder, **options)

    monkeypatch.setattr(ngspice, "run", run)
    return runs


# header trimming

def test_trimmed_header_keeps_the_cards_of_the_models():
    text = mismatch.trimmed(header("mos_tt_mismatch", lv=True), HV)
    print(text)
    assert "cornerMOShv.lib" in text and "cornerMOSlv.lib" not in text and "bondpad" not in text
    assert ".option seed=5" in text and ".temp 25" in text and ".param vdd=3.3" in text
    assert "cornerMOSlv.lib" in mismatch.trimmed(header("mos_tt_mismatch", lv=True), LV)


def test_trimmed_header_without_the_models_fails():
    with pytest.raises(mismatch.CardError, match="sg13_lv_nmos"):
        mismatch.trimmed(header("mos_tt_mismatch"), LV)


@pytest.mark.parametrize("text, words", [
    (".lib /nowhere/cornerMOShv.lib mos_tt\n", "missing"),
    (f".lib {MODELS}/cornerMOShv.lib mos_nokit\n", "no section"),
])
def test_missing_card_file_or_section_fails(text, words):
    with pytest.raises(mismatch.CardError, match=words):
        mismatch.trimmed(text, HV)


def test_used_models_of_a_cell():
    assert mismatch.used_models("X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "cell") == ["sg13_lv_nmos"]
    with pytest.raises(mismatch.CardError, match="no kit MOS"):
        mismatch.used_models("R0 A 0 1k\n", "cell")


# cache key

def test_key_ignores_the_seed_and_comments_only():
    base = mismatch.key(header("mos_tt_mismatch", seed=5), HV)
    assert mismatch.key(header("mos_tt_mismatch", seed=17).replace("sample 5", "sample 17"), HV) == base
    assert mismatch.key(header("mos_tt_mismatch", seed=5).replace(".temp 25", ".temp 125"), HV) != base
    assert mismatch.key(header("mos_tt_mismatch", seed=5), HV[:1]) != base
    assert mismatch.key(header("mos_ss_mismatch", seed=5), HV) != base


# cached check

def test_cache_is_written_once_and_read_after(tmp_path, counted):
    text = header("mos_tt_mismatch")
    found, cached = mismatch.checked(text, HV, tmp_path / "first", tmp_path / "cache")
    print(f"first check: {len(counted)} runs, {found}")
    assert not cached and len(counted) == 2
    again, cached = mismatch.checked(header("mos_tt_mismatch", seed=9), HV, tmp_path / "second", tmp_path / "cache")
    assert cached and again == found and len(counted) == 2
    assert [path.suffix for path in (tmp_path / "cache").iterdir()] == [".json"]


def test_nominal_header_never_uses_the_cache(tmp_path, counted):
    mismatch.checked(header("mos_tt_mismatch"), HV, tmp_path / "sampled", tmp_path / "cache")
    entries = sorted((tmp_path / "cache").iterdir())

    # a nominal header with the same cards and no seed is checked afresh, and fails
    nominal = header("mos_tt_mismatch", seed=None)
    with pytest.raises(mismatch.CardError, match="no mismatch terms"):
        mismatch.checked(header("mos_tt", seed=None), HV, tmp_path / "nominal", tmp_path / "cache")
    runs = len(counted)
    mismatch.checked(nominal, HV, tmp_path / "nominal_mismatch", tmp_path / "cache")
    print(f"{runs} runs before, {len(counted)} after the nominal check")
    assert len(counted) == runs + 2
    assert sorted((tmp_path / "cache").iterdir()) == entries


def test_cards_that_lose_their_mismatch_terms_are_checked_afresh(tmp_path, counted):
    cards = tmp_path / "models"
    shutil.copytree(MODELS, cards)
    text = header("mos_tt_mismatch", folder=cards)
    mismatch.checked(text, HV, tmp_path / "before", tmp_path / "cache")

    # The same header over cards whose mismatch section loads the plain models. Only the
    # top file is changed, because ngspice takes included files from the kit's sourcepath.
    top = cards / "cornerMOShv.lib"
    body = top.read_text()
    start, end = body.index(".LIB mos_tt_mismatch"), body.index(".ENDL mos_tt_mismatch")
    section = body[start:end].replace("sg13g2_moshv_mod_mismatch.lib", "sg13g2_moshv_mod.lib")
    top.write_text(body[:start] + section + body[end:])
    with pytest.raises(mismatch.CardError, match="no mismatch terms"):
        mismatch.checked(text, HV, tmp_path / "after", tmp_path / "cache")
    assert len(counted) == 4


def test_lv_cell_is_not_judged_by_an_hv_entry(tmp_path, counted):
    text = header("mos_tt_mismatch", lv=True)
    mismatch.checked(text, HV, tmp_path / "hv", tmp_path / "cache")
    found, cached = mismatch.checked(text, LV, tmp_path / "lv", tmp_path / "cache")
    print(found)
    assert not cached and len(counted) == 4 and set(found[1]) == set(LV)


@pytest.mark.parametrize("content", ["{garbled", '{"models": ["sg13_hv_nmos", "sg13_hv_pmos"], "thresholds": '
                                     '{"1": {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.6}, '
                                     '"2": {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.6}}}'])
def test_garbled_or_failing_entry_is_checked_afresh(tmp_path, counted, content):
    text = header("mos_tt_mismatch")
    cache = tmp_path / "cache"
    cache.mkdir()
    entry = cache / f"{mismatch.key(text, HV)}.json"
    entry.write_text(content)
    found, cached = mismatch.checked(text, HV, tmp_path / "run", cache)
    assert not cached and len(counted) == 2
    assert abs(found[1]["sg13_hv_nmos"] - found[2]["sg13_hv_nmos"]) > mismatch.VTH_DIFFERENCE


# thresholds

def test_models_without_mismatch_fail(tmp_path):
    found = mismatch.threshold_voltages(header("mos_tt"), HV, tmp_path)
    with pytest.raises(mismatch.CardError, match="no mismatch terms"):
        mismatch.judge(found, HV)


def test_models_with_mismatch_move_the_threshold(tmp_path):
    found = mismatch.threshold_voltages(header("mos_tt_mismatch"), HV, tmp_path)
    print(found)
    for model in HV:
        first, second = found[1][model], found[2][model]
        assert 0.3 < first < 1.2 and abs(first - second) > mismatch.VTH_DIFFERENCE


@pytest.mark.parametrize("difference, passes", [(1.01, True), (0.99, False)])
def test_threshold_difference_just_past_the_limit(difference, passes):
    found = {1: {"m": 0.6}, 2: {"m": 0.6 + difference * mismatch.VTH_DIFFERENCE}}
    if passes:
        mismatch.judge(found, ["m"])
    else:
        with pytest.raises(mismatch.CardError):
            mismatch.judge(found, ["m"])


def test_included_file_comes_from_the_sourcepath_first(tmp_path):
    (tmp_path / "sg13g2_moshv_mod.lib").write_text("* a copy\n")
    assert mismatch.locate("sg13g2_moshv_mod.lib", tmp_path) == MODELS / "sg13g2_moshv_mod.lib"
    (tmp_path / "own.lib").write_text("* only here\n")
    assert mismatch.locate("own.lib", tmp_path) == tmp_path / "own.lib"
