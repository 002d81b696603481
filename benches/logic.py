import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armfast.bench import environment, ngspice, write_spiceinit  # noqa: E402
from armfast.logic import REPORTED, VECTORS, LogicError, check_walk, read_reset_log  # noqa: E402
from armfast.report import emit  # noqa: E402
from armfast.waveform import WaveformError, read_wrdata  # noqa: E402

RTL = ROOT / "rtl/ldo_trim.sv"
BENCHES = ROOT / "benches/logic"
RUN_LIMIT = 300


def fail(message):
    raise SystemExit(f"logic: {message}")


def build(run, name, command):
    """Run a compiler in the run folder and keep its log as NAME.log."""
    result = subprocess.run(command, cwd=run, capture_output=True, text=True)
    (run / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{command[0]} failed on {name}; see {name}.log")


def main():
    run = Path(environment("logic", "SIGNOFF_DIR"))
    for tool in ("iverilog", "vvp", "openvaf", "ngspice"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    # BUILD
    build(run, "reset_test", ["iverilog", "-g2012", "-o", "reset_test.vvp", "-s", "reset_test",
                              str(BENCHES / "reset_test.sv"), str(RTL)])
    build(run, "ldo_trim_pins", ["iverilog", "-g2012", "-o", "ldo_trim_pins.vvp", "-s", "ldo_trim_pins",
                                 str(BENCHES / "ldo_trim_pins.sv"), str(RTL)])
    osdi = run / "armfast_ldo.osdi"
    build(run, "openvaf", ["openvaf", str(ROOT / "model/armfast_ldo.va"), "-o", str(osdi)])
    for product in ("reset_test.vvp", "ldo_trim_pins.vvp", "armfast_ldo.osdi"):
        if not (run / product).is_file():
            fail(f"the build left no {product}")

    # RESET TEST
    try:
        result = subprocess.run(["vvp", "-n", "reset_test.vvp"], cwd=run, capture_output=True, text=True,
                                timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        fail(f"the reset test ran past {RUN_LIMIT} s")
    (run / "reset_test.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"vvp exited with {result.returncode} on the reset test; see reset_test.out")
    try:
        unknown, reset_checks = read_reset_log(result.stdout)
    except LogicError as error:
        fail(f"reset test: {error}")

    # CO-SIMULATION
    # d_cosim only warns when it cannot open its compiled model, and then ngspice hangs, so the names are
    # checked first, the run has a time limit, and the warning fails the bench.
    deck = (BENCHES / "trim_walk.sp").read_text()
    compiled = re.findall(r'sim_args=\["([^"]+)"\]', deck)
    if not compiled or not all((run / name).is_file() for name in compiled):
        fail(f"the deck's compiled logic {compiled} is not all in the run folder")
    write_spiceinit(run, f"osdi '{osdi}'\n")
    stdout, stderr = ngspice("logic", run, "trim_walk", deck, timeout=RUN_LIMIT)
    if "co-simulator" in stdout + stderr:
        fail("d_cosim did not start the logic; see trim_walk.log")
    try:
        data = read_wrdata(run / "trim_walk.dat", VECTORS)
        walk = check_walk(data)
    except (WaveformError, LogicError) as error:
        fail(f"trim walk: {error}")
    for message in walk.messages[:REPORTED]:
        print(f"logic: {message}")
    if len(walk.messages) > REPORTED:
        print(f"logic: {len(walk.messages) - REPORTED} more failures")
    if walk.total == 0 or reset_checks == 0:
        fail("no checks were made")

    # FIGURES
    emit("failures", walk.failures)
    emit("unknown_outputs", unknown)
    emit("reset_checks", reset_checks)
    for kind, count in walk.checks.items():
        emit(f"{kind}_checks", count)
    emit("checks", walk.total + reset_checks)


if __name__ == "__main__":
    main()
