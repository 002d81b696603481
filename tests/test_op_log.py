import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from op_log import LogError, converged, read_log  # noqa: E402

SCRIPT = ROOT / "benches" / "op_log.py"

# A clean run as ngspice 45 logs the bench, with the gmin stepping that converged.
CLEAN = """
Note: No compatibility mode selected!

Circuit: * run at tt, 2.8 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 1
vout_v = 1.79953
vout2_v = 6.51303E-09
Note: Simulation executed from .control section
"""

# The fall-back as ngspice logs it, after which the transient op still prints both outputs.
FALLBACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
vout_v = 1.68734
vout2_v = 1.23689E-08
"""


def run(tmp_path, content):
    if content is not None:
        (tmp_path / "run.log").write_bytes(content if isinstance(content, bytes) else content.encode())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                          cwd=ROOT)


def test_clean_log_gives_one(tmp_path):
    result = run(tmp_path, CLEAN)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines() == ["converged = 1"]


@pytest.mark.parametrize("line, message", [
    ("Note: Transient op started", "Transient op started"),
    ("Warning: source stepping failed", "source stepping failed"),
])
def test_each_fallback_gives_zero_and_names_it(tmp_path, line, message):
    text = CLEAN.replace("Note: Dynamic gmin stepping completed", line)
    result = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines() == [f"op_log: run.log holds '{message}'", "converged = 0"]


def test_whole_fallback_names_every_message(tmp_path):
    value, seen = converged(FALLBACK)
    assert value == 0
    assert seen == ["source stepping failed", "Transient op started"]


def test_gmin_failure_that_source_stepping_completes_gives_one(tmp_path):
    rescued = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
               "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
               "Note: Source stepping completed")
    result = run(tmp_path, CLEAN.replace("Note: Dynamic gmin stepping completed", rescued))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines() == ["converged = 1"]


def test_ngspice_error_gives_zero(tmp_path):
    text = CLEAN.replace("vout2_v = 6.51303E-09", "Error: no such vector v(vout2)")
    value, seen = converged(text)
    assert value == 0
    assert seen == ["Error: no such vector v(vout2)"]
    result = run(tmp_path, text)
    assert result.stdout.strip().splitlines()[-1] == "converged = 0"


def test_aborted_analysis_gives_zero():
    value, seen = converged(CLEAN + "op simulation(s) aborted\n")
    assert value == 0 and seen == ["op simulation(s) aborted"]


@pytest.mark.parametrize("content", [None, "", "\n  \n"])
def test_missing_or_empty_log_fails(tmp_path, content):
    result = run(tmp_path, content)
    assert result.returncode != 0
    assert "converged" not in result.stdout


@pytest.mark.parametrize("content", [
    b"\x89PNG\r\n\x1a\n\x00\x00\xff\xfe",
    CLEAN.replace("vout2_v = 6.51303E-09\n", ""),
    CLEAN.replace("vout_v = 1.79953", "vout_v = 1.79#53"),
    CLEAN.split("Note: Starting")[0],
])
def test_garbled_or_truncated_log_fails(tmp_path, content):
    result = run(tmp_path, content)
    assert result.returncode != 0
    assert "converged" not in result.stdout


def test_read_log_names_the_missing_file(tmp_path):
    with pytest.raises(LogError, match="missing"):
        read_log(tmp_path / "run.log")
