import pytest

from armfast.bench import environment, write_spiceinit


def test_a_missing_variable_ends_the_bench(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="model: SIGNOFF_DIR is not set"):
        environment("model", "SIGNOFF_DIR")
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(SystemExit):
        environment("model", "SIGNOFF_DIR")
    monkeypatch.setenv("SIGNOFF_DIR", "/run/here")
    assert environment("model", "SIGNOFF_DIR") == "/run/here"


def test_spiceinit_keeps_the_kit_lines_and_adds_one_thread(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("osdi 'psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    write_spiceinit(tmp_path, "osdi 'model.osdi'\n")
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "osdi 'psp103.osdi'"
    assert "set num_threads=1" in lines
    assert lines[-1] == "osdi 'model.osdi'"


def test_spiceinit_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="cannot read"):
        write_spiceinit(tmp_path)
