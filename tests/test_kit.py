import pytest

from tresdac import kit


def test_kit_found_through_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.sky130a() == tmp_path / "sky130A"


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError):
        kit.sky130a()
