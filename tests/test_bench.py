import pytest

from armfast.bench import environment, ngspice, write_spiceinit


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


def test_ngspice_keeps_the_deck_and_log_and_returns_its_output(tmp_path):
    stdout, _ = ngspice("case", tmp_path, "divider", "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n"
                        ".control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n")
    assert "vb = 1" in stdout
    assert (tmp_path / "divider.sp").is_file()
    assert "vb = 1" in (tmp_path / "divider.log").read_text()


def test_a_failed_ngspice_run_ends_the_bench(tmp_path):
    with pytest.raises(SystemExit, match="case: ngspice exited with 1 on broken.sp"):
        ngspice("case", tmp_path, "broken", "* broken\nR1 a 0\n.end\n")


def test_a_hung_ngspice_run_ends_the_bench(tmp_path):
    deck = "* long\nV1 a 0 SIN(0 1 1meg)\nR1 a 0 1k\n.control\ntran 1p 1\n.endc\n.end\n"
    with pytest.raises(SystemExit, match="case: ngspice ran past 1 s on long.sp"):
        ngspice("case", tmp_path, "long", deck, timeout=1)
    assert (tmp_path / "long.log").is_file()
