"""Shared steps of the command benches: their environment, the run folder's .spiceinit and ngspice."""
import os
import subprocess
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


def ngspice(bench, run, name, deck, timeout=None):
    """Write NAME.sp in the run folder, run it on one thread and keep NAME.log; a failed run ends the bench."""
    run = Path(run)
    path = run / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=run, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        # A timed-out run may hand back its output as bytes, whatever text=True asked for.
        parts = [part.decode(errors="replace") if isinstance(part, bytes) else part or ""
                 for part in (error.stdout, error.stderr)]
        (run / f"{name}.log").write_text("".join(parts))
        raise SystemExit(f"{bench}: ngspice ran past {timeout} s on {name}.sp; see {name}.log")
    (run / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{bench}: ngspice exited with {result.returncode} on {name}.sp; see {name}.log")
    return result.stdout, result.stderr
