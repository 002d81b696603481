import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """The Verilog-A model compiled once for every test that simulates it."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the model cannot be tested")
    out = tmp_path_factory.mktemp("model") / "armfast_ldo.osdi"
    built = subprocess.run(["openvaf", str(ROOT / "model/armfast_ldo.va"), "-o", str(out)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return out
