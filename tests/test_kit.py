# Kit paths

from vigillatch import kit


def test_path_follows_pdk_root_at_each_call(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert kit.path("libs.tech", "ngspice", ".spiceinit") == tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    monkeypatch.delenv("PDK_ROOT")
    assert str(kit.root()) == kit.DEFAULT_ROOT
