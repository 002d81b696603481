import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.rules import (WIDE_SPACING, RuleError, check_latchup, check_layout,
                          check_wide_spacing, load)

ROOT = Path(__file__).resolve().parent.parent
CHECKER = ROOT / "layout" / "rules.py"
DRAW = ROOT / "tests" / "cases" / "draw_rule_cases.py"
WIDE_RULES = ["M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
              "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
RULES = ["LU.b"] + WIDE_RULES

# Rules each case must break, and no others.
EXPECTED = {
    "all_pass": set(),
    "lu_near": set(),
    "lu_far": {"LU.b"},
    "lu_partial": {"LU.b"},
    "lu_diagonal_near": set(),
    "lu_diagonal_far": {"LU.b"},
    "lu_uncontacted": {"LU.b"},
    "lu_tie_in_nwell": {"LU.b"},
    "lu_gate_on_tie": {"LU.b"},
    "lu_ntap_far": set(),
    "m1_space_020": {"M1.e"},
    "m1_space_022": set(),
    "m1_narrow_018": set(),
    "m1_width_030": set(),
    "m1_run_1": set(),
    "m1_wide_beside_narrow": {"M1.e"},
    "m1_notch": {"M1.e"},
    "m1_merged": {"M1.e"},
    "m1_hierarchy": {"M1.e"},
    "m1_wide_end_1": set(),
    "m1_wide_end_15": {"M1.e"},
    "m1_stub": set(),
    "m1_diagonal_020": {"M1.e"},
    "m1_diagonal_025": set(),
    "m1_huge_060": set(),
    "m1_huge_050": {"M1.f"},
    "m1_huge_run_10": set(),
    "m1_huge_width_10": set(),
    "m2_space_023": {"M2.e"},
    "m3_space_023": {"M3.e"},
    "m4_space_023": {"M4.e"},
    "m5_space_023": {"M5.e"},
    "m2_space_024": set(),
    "m2_narrow_022": set(),
    "m3_huge_050": {"M3.f"},
    "tm2_run_60": {"TM2.bR"},
    "tm2_run_40": set(),
    "tm2_space_5": set(),
    "tm2_width_4": set(),
}

for rule in WIDE_RULES:
    label = rule.replace(".", "").lower()
    EXPECTED[f"{label}_break"] = {rule}
    for limit in ("space", "run", "width"):
        EXPECTED[f"{label}_at_{limit}"] = set()


# The cases are drawn afresh into tests/cases on every run; their GDS files are never committed.
@pytest.fixture(scope="module")
def cases():
    folder = DRAW.parent
    for stale in folder.glob("*.gds"):
        stale.unlink()
    subprocess.run([sys.executable, str(DRAW), str(folder)], check=True, capture_output=True)
    drawn = {path.stem: path for path in folder.glob("*.gds")}
    assert set(drawn) == set(EXPECTED)
    return drawn


def run_checker(*arguments):
    return subprocess.run([sys.executable, str(CHECKER), *map(str, arguments)],
                          capture_output=True, text=True)


def failing_rules(path):
    layout, top = load(path)
    return {result.name for result in check_layout(layout, top) if not result.passed}


def latchup(path):
    return check_latchup(*load(path))


def spacing(path, name):
    rule = next(rule for rule in WIDE_SPACING if rule.name == name)
    return check_wide_spacing(*load(path), rule)


# EVERY CASE

def test_rules_in_order():
    assert [rule.name for rule in WIDE_SPACING] == WIDE_RULES


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case_breaks_exactly_its_rules(cases, name):
    assert failing_rules(cases[name]) == EXPECTED[name]


# LU.b

def test_tie_at_15_um_measures_15_um(cases):
    result = latchup(cases["lu_near"])
    assert result.passed
    assert result.areas == 1 and result.ties == 1
    assert result.farthest == pytest.approx(15.0, abs=0.01)


def test_tie_at_25_um_reports_the_piece(cases):
    result = latchup(cases["lu_far"])
    assert not result.passed
    [piece] = result.uncovered
    assert (piece.box.left, piece.box.bottom, piece.box.right, piece.box.top) == (25000, 0, 26000, 1000)
    assert piece.farthest == pytest.approx(25.0, abs=0.01)


def test_only_the_far_part_of_an_area_is_reported(cases):
    [piece] = latchup(cases["lu_partial"]).uncovered
    assert piece.box.left == pytest.approx(21000, abs=5)
    assert piece.box.right == 26000
    assert piece.farthest == pytest.approx(25.0, abs=0.01)


def test_distance_is_euclidean(cases):
    assert latchup(cases["lu_diagonal_near"]).farthest == pytest.approx(13.5 * 2 ** 0.5, abs=0.01)
    [piece] = latchup(cases["lu_diagonal_far"]).uncovered
    assert piece.farthest == pytest.approx(14.5 * 2 ** 0.5, abs=0.01)


@pytest.mark.parametrize("name", ["lu_uncontacted", "lu_tie_in_nwell", "lu_gate_on_tie"])
def test_no_counted_tie(cases, name):
    result = latchup(cases[name])
    assert result.ties == 0
    [piece] = result.uncovered
    assert piece.farthest is None


def test_nplus_inside_nwell_is_not_judged(cases):
    result = latchup(cases["lu_ntap_far"])
    assert result.passed and result.areas == 1
    assert result.farthest == pytest.approx(2.0, abs=0.01)


# WIDE-LINE SPACING

@pytest.mark.parametrize("name, rule, space, run", [
    ("m1_space_020", "M1.e", 0.20, 2.0),
    ("m1_notch", "M1.e", 0.20, 2.0),
    ("m1_hierarchy", "M1.e", 0.20, 2.0),
    ("m1_wide_end_15", "M1.e", 0.20, 1.5),
    ("m1_huge_050", "M1.f", 0.50, 12.0),
    ("m2_space_023", "M2.e", 0.23, 2.0),
    ("m5_space_023", "M5.e", 0.23, 2.0),
    ("m3_huge_050", "M3.f", 0.50, 12.0),
    ("tm2_run_60", "TM2.bR", 4.0, 60.0),
])
def test_violation_is_measured(cases, name, rule, space, run):
    [violation] = spacing(cases[name], rule).violations
    assert violation.space == pytest.approx(space, abs=0.001)
    assert violation.run == pytest.approx(run, abs=0.002)


def test_absent_layer_passes_and_says_so(cases):
    result = spacing(cases["m1_space_020"], "TM2.bR")
    assert result.passed
    assert result.lines() == ["TM2.bR wide spacing: pass, no TopMetal2 shapes"]


# COMMAND LINE

def test_cli_passing_case(cases):
    run = run_checker(cases["all_pass"])
    lines = run.stdout.splitlines()
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(lines) == len(RULES) + 1
    assert lines[0] == "LU.b: pass, 2 N+ areas, farthest 15.00 um from a tie"
    for rule, line in zip(RULES[1:], lines[1:]):
        assert line == f"{rule} wide spacing: pass"
    assert lines[-1] == "rules: PASS"


def test_cli_failing_case(cases):
    run = run_checker(cases["m1_space_020"], "--cell", "m1_space_020")
    lines = run.stdout.splitlines()
    assert run.returncode == 1
    assert "M1.e wide spacing: FAIL, 1 space below 0.22 um beside Metal1 wider than 0.3 um" in lines
    assert "  0.200 um over 2.000 um at (0.000, 10.500)-(2.000, 10.700)" in lines
    assert lines[-1] == "rules: FAIL"


def test_cli_latchup_failure(cases):
    run = run_checker(cases["lu_far"])
    lines = run.stdout.splitlines()
    assert run.returncode == 1
    assert lines[0].startswith("LU.b: FAIL, 1 N+ piece beyond 20 um")
    assert lines[1] == "  N+ at (25.000, 0.000)-(26.000, 1.000), reaches 25.00 um from the nearest tie"
    assert lines[-1] == "rules: FAIL"


# UNJUDGED INPUT

def write_layout(path, draw=None, cells=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        if draw:
            draw(layout, cell)
    layout.write(str(path))
    return path


def metal_only(layout, cell):
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 2, 0.5))


def assert_unjudged(path, *arguments, message):
    with pytest.raises(RuleError, match=message):
        layout, top = load(path, *arguments)
        check_latchup(layout, top)
    run = run_checker(path, *(["--cell", *arguments] if arguments else []))
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "rules: FAIL"
    assert "rules: PASS" not in run.stdout


def test_missing_gds_fails(tmp_path):
    assert_unjudged(tmp_path / "ldo_core.gds", message="no GDS file")


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_unjudged(path, message="not a GDS file")


def test_truncated_gds_fails(tmp_path, cases):
    path = tmp_path / "truncated.gds"
    path.write_bytes(cases["all_pass"].read_bytes()[:200])
    assert_unjudged(path, message="cannot read")


def test_missing_top_cell_fails(cases):
    assert_unjudged(cases["all_pass"], "ldo_core", message="no cell ldo_core")


def test_several_top_cells_fail(tmp_path):
    path = write_layout(tmp_path / "two.gds", cells=("ldo_core", "spare"))
    assert_unjudged(path, message="several top cells")


def test_layout_without_cells_fails(tmp_path):
    assert_unjudged(write_layout(tmp_path / "none.gds", cells=()), message="holds no cell")


def test_empty_cell_fails(tmp_path):
    assert_unjudged(write_layout(tmp_path / "empty.gds"), message="no Activ 1/0 in top")


def test_layout_without_activ_fails(tmp_path):
    path = write_layout(tmp_path / "metal.gds", draw=metal_only)
    assert_unjudged(path, message="no Activ 1/0 in top")
    run = run_checker(path)
    assert "LU.b: FAIL, no Activ 1/0 in top, nothing to judge" in run.stdout.splitlines()
