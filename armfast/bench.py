"""Shared steps of the command benches: their environment and the run folder's .spiceinit."""
import os
from pathlib import Path


def environment(bench, name):
    """A variable that signoff sets for a command bench; a missing one ends the bench."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{bench}: {name} is not set")
    return value


def write_spiceinit(run, extra=""):
    """The kit's .spiceinit, which loads its OSDI models, with one ngspice thread and any extra lines."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    try:
        text = kit.read_text()
    except OSError as error:
        raise SystemExit(f"cannot read the kit's .spiceinit {kit}: {error.strerror}")
    (Path(run) / ".spiceinit").write_text(text + "\nset num_threads=1\n" + extra)
