import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from armfast.report import emit  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIBERTY = KIT / "libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DRC_DECK = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
CORES = os.environ.get("FLOW_CORES", "3")


def fail(message):
    raise SystemExit(f"flow: {message}")


def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True, **options)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}; see {log}")
    return Path(log).read_text()


def figure(text, name, log):
    """The one 'name = number' line that a tool printed."""
    found = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)\s*$", text, re.M)
    if len(found) != 1:
        fail(f"{len(found)} lines of {name} in {log}")
    return float(found[0])


def openroad(script, log, **variables):
    environment = {**os.environ, **{key: str(value) for key, value in variables.items()}}
    return run(["openroad", "-exit", "-no_init", "-threads", CORES, str(ROOT / "flow" / script)],
               log, env=environment)


def router_violations(log):
    text = Path(log).read_text() if Path(log).is_file() else ""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        fail(f"no violation count in {log}")
    return int(counts[-1])


def klayout_violations(gds, work):
    """Violations of the kit's deck without its density rules, which are judged on the filled chip."""
    drc = work / "drc"
    shutil.rmtree(drc, ignore_errors=True)
    drc.mkdir(parents=True)
    python = os.environ.get("PYTHON_EXE", "python3")
    command = [python, str(DRC_DECK), f"--path={gds}", "--topcell=ldo_trim", f"--run_dir={drc}",
               f"--mp={CORES}", "--no_density"]
    with open(drc / "run.log", "w") as output:
        subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True)
    reports = sorted(drc.glob("*.lyrdb"))
    if len(reports) != 1:
        fail(f"KLayout DRC left {len(reports)} result databases in {drc}; see {drc / 'run.log'}")
    try:
        items = ElementTree.parse(reports[0]).getroot().find("items")
    except ElementTree.ParseError as error:
        fail(f"cannot read {reports[0]}: {error}")
    if items is None:
        fail(f"{reports[0]} has no items list")
    rules = {}
    for item in items:
        rule = item.findtext("category", "").strip("'")
        rules[rule] = rules.get(rule, 0) + 1
    for rule, count in sorted(rules.items()):
        print(f"KLayout {rule}: {count}")
    return sum(rules.values())


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(work):
        fail("give a work folder or set SIGNOFF_DIR")
    work = work.resolve()
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")

    # FLOW
    # abc hangs under a long TMPDIR, so the flow gets /tmp.
    start = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}", f"NUM_CORES={CORES}"],
        work / "flow.log", env={**os.environ, "TMPDIR": "/tmp"})
    flow_time = time.monotonic() - start
    results = orfs / "results/ihp-sg13g2/ldo_trim/base"
    logs = orfs / "logs/ihp-sg13g2/ldo_trim/base"
    odb, spef, gds = results / "6_final.odb", results / "6_final.spef", results / "6_final.gds"
    for path in (odb, spef, gds):
        if not path.is_file():
            fail(f"the flow left no {path}")

    # CHECKS ON THE FINAL DATABASE
    drc = router_violations(logs / "5_2_route.log")
    text = openroad("final.tcl", work / "final.log", ODB=odb, REPORT=work / "final")
    antenna = [int(count) for count in re.findall(r"Found (\d+) (?:net|pin) violations", text)]
    if len(antenna) != 2:
        fail(f"no antenna count in {work / 'final.log'}")
    cells = figure(text, "cells", work / "final.log")

    # TIMING, ONE CORNER A SESSION
    slacks = {}
    for corner, library in CORNERS.items():
        log = work / f"timing_{corner}.log"
        text = openroad("timing.tcl", log, LIBERTY=LIBERTY / library, ODB=odb, SDC=SDC, SPEF=spef,
                        REPORT=work / f"timing_{corner}")
        if not re.search(r"Found 0 unannotated drivers", text) or not re.search(r"Found 0 partially", text):
            fail(f"parasitics do not cover every driver at the {corner} corner; see {log}")
        problems = Path(f"{work / f'timing_{corner}'}_check_setup.rpt")
        if not problems.is_file() or problems.read_text().strip():
            fail(f"check_setup finds unconstrained or unclocked paths at the {corner} corner; see {problems}")
        for check in ("setup", "hold"):
            slack = figure(text, f"{check}_slack", log)
            if abs(slack) > 1e6:
                fail(f"no constrained {check} path at the {corner} corner; see {log}")
            slacks[f"{check}_slack_{corner}_ns"] = slack

    start = time.monotonic()
    klayout = klayout_violations(gds, work)
    drc_time = time.monotonic() - start

    # FIGURES
    emit("route_drc_violations", drc)
    emit("antenna_violations", antenna[0])
    emit("antenna_pin_violations", antenna[1])
    for name, value in slacks.items():
        emit(name, value)
    emit("cells", cells)
    emit("klayout_drc_violations", klayout)
    emit("flow_time_s", flow_time)
    emit("klayout_drc_time_s", drc_time)


if __name__ == "__main__":
    main()
