import math
from pathlib import Path

import numpy as np
import pytest

from armfast.budget import (BudgetError, divider_term_mv, line_term_mv, linear_sum, load_term_mv,
                            mismatch_header, offset_term_mv, ratio_sigma_pct, read_values,
                            require_regulated, require_servo, require_spread, require_within,
                            root_sum_square, sample_names, samples, sections, sigma, systematic_mv)

CASES = Path(__file__).parent / "cases"


# STATISTICS

def test_sigma_of_a_known_set():
    assert sigma([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(math.sqrt(2.5))
    assert sigma([-3e-3, 3e-3]) == pytest.approx(math.sqrt(2) * 3e-3)


def test_sigma_ignores_the_mean():
    spread = np.array([0.4, -1.1, 2.3, 0.0, -0.7])
    assert sigma(spread + 7.0) == pytest.approx(sigma(spread))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan"), 2.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_sigma_refuses_bad_sets(values):
    with pytest.raises(BudgetError):
        sigma(values)


def test_copies_with_one_draw_fail():
    with pytest.raises(BudgetError, match="do not differ"):
        require_spread([1.2e-3] * 40, 1e-6, "offsets")
    assert require_spread([1.2e-3, -0.4e-3], 1e-6, "offsets") == pytest.approx(1.6e-3)


# TERMS

def test_offset_is_referred_to_the_output_by_one_over_beta():
    assert offset_term_mv(4e-3, 2 / 3) == pytest.approx(18.0)
    assert offset_term_mv(4e-3, 0.5) == pytest.approx(24.0)


def test_offset_refuses_an_inverted_beta():
    with pytest.raises(BudgetError):
        offset_term_mv(4e-3, 1.5)
    with pytest.raises(BudgetError):
        offset_term_mv(4e-3, 0.0)


def test_divider_term_of_a_known_spread():
    ratios = np.array([2 / 3 * (1 + 1e-3), 2 / 3 * (1 - 1e-3)])
    assert ratio_sigma_pct(ratios) == pytest.approx(100 * math.sqrt(2) * 1e-3)
    assert divider_term_mv(ratios, 1.8) == pytest.approx(3 * math.sqrt(2) * 1e-3 * 1800)


def test_divider_term_scales_with_the_output():
    ratios = [0.6660, 0.6665, 0.6670, 0.6675]
    assert divider_term_mv(ratios, 1.8) == pytest.approx(1.5 * divider_term_mv(ratios, 1.2))


@pytest.mark.parametrize("order", [1, -1])
def test_line_term_picks_the_worst_load_in_either_order(order):
    pairs = [(1.7990, 1.8002), (1.8010, 1.8007)][::order]
    assert line_term_mv(pairs) == pytest.approx(1.2)
    swapped = [(high, low) for low, high in pairs]
    assert line_term_mv(swapped) == pytest.approx(1.2)


def test_line_term_needs_a_load():
    with pytest.raises(BudgetError):
        line_term_mv([])


def test_load_term_in_either_order():
    assert load_term_mv(1.8005, 1.7968) == pytest.approx(3.7)
    assert load_term_mv(1.7968, 1.8005) == pytest.approx(3.7)


def test_systematic_against_the_ideal_output():
    assert systematic_mv(1.7952, 1.2, 2 / 3) == pytest.approx(4.8)
    assert systematic_mv(1.8048, 1.2, 2 / 3) == pytest.approx(4.8)
    assert systematic_mv(1.2032, 1.2, 1.0) == pytest.approx(3.2)


def test_sum_and_root_sum_square_of_known_terms():
    terms = [12.0, 4.0, 3.0, 0.0]
    assert linear_sum(terms) == pytest.approx(19.0)
    assert root_sum_square(terms) == pytest.approx(13.0)


@pytest.mark.parametrize("terms", [[], [1.0, -2.0], [1.0, float("nan")], [float("inf")]])
def test_sums_refuse_bad_terms(terms):
    with pytest.raises(BudgetError):
        linear_sum(terms)
    with pytest.raises(BudgetError):
        root_sum_square(terms)


# CHECKS

def test_regulated_output_window():
    require_regulated(1.80, "tt")
    for vout in (0.02, 1.59, 2.01):
        with pytest.raises(BudgetError, match="not a regulated output"):
            require_regulated(vout, "tt")


def test_servo_that_did_not_settle_fails():
    require_servo([3e-3, -4e-3], [2e-11, -5e-11], 0.05, 1e-9)
    with pytest.raises(BudgetError, match="copy 1"):
        require_servo([3e-3, 0.2], [2e-11, 1e-11], 0.05, 1e-9)
    with pytest.raises(BudgetError, match="copy 0"):
        require_servo([3e-3, -4e-3], [4e-6, 1e-11], 0.05, 1e-9)


def test_values_outside_their_window_fail():
    require_within([2.4e-6, 2.6e-6], 0.5e-6, 20e-6, "tail")
    with pytest.raises(BudgetError, match="item 1"):
        require_within([2.4e-6, 1e-12], 0.5e-6, 20e-6, "tail")


# MISMATCH HEADER

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_bcs
.lib /kit/cornerDIO.lib dio_ss
.include /kit/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4
.temp -20
"""

KIT = {
    "/kit/cornerMOShv.lib": ".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_ss\n.ENDL mos_ss\n"
                            ".LIB mos_ss_mismatch\n.ENDL mos_ss_mismatch\n",
    "/kit/cornerRES.lib": ".LIB res_wcs\n.ENDL\n.LIB res_wcs_mismatch\n.ENDL\n",
    "/kit/cornerCAP.lib": ".LIB cap_bcs\n.ENDL\n.LIB cap_bcs_mismatch\n.ENDL\n",
    "/kit/cornerDIO.lib": ".LIB dio_tt\n.ENDL\n.LIB dio_ss\n.ENDL\n",
}


def kit_sections(path):
    return sections(KIT[path])


def test_sections_of_a_library():
    assert sections(KIT["/kit/cornerMOShv.lib"]) == {"mos_tt", "mos_ss", "mos_ss_mismatch"}


def test_mismatch_header_swaps_every_section_with_a_twin():
    lines = mismatch_header(HEADER, kit_sections, 12).splitlines()
    assert ".lib /kit/cornerMOShv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib /kit/cornerCAP.lib cap_bcs_mismatch" in lines
    assert ".lib /kit/cornerDIO.lib dio_ss" in lines
    assert ".option seed=12 reltol=1e-4" in lines
    assert ".temp -20" in lines


def test_mismatch_header_adds_a_seed_when_there_is_none():
    header = HEADER.replace(".option seed=1 reltol=1e-4\n", "")
    assert mismatch_header(header, kit_sections, 7).splitlines()[-1] == ".option seed=7"


def test_mismatch_header_fails_on_a_section_without_a_twin():
    header = HEADER.replace("mos_ss", "mos_tt")
    with pytest.raises(BudgetError, match="mos_tt_mismatch"):
        mismatch_header(header, kit_sections, 12)


def test_mismatch_header_keeps_a_section_that_already_draws_mismatch():
    header = HEADER.replace("mos_ss", "mos_ss_mismatch")
    assert ".lib /kit/cornerMOShv.lib mos_ss_mismatch" in mismatch_header(header, kit_sections, 12)


def test_mismatch_header_needs_a_kit_library():
    with pytest.raises(BudgetError):
        mismatch_header("* empty\n.temp 27\n", kit_sections, 12)


# NGSPICE OUTPUT

def test_values_of_a_blocks_log():
    text = (CASES / "budget_blocks.log").read_text()
    values = read_values(text, sample_names("offset", 12) + sample_names("ratio", 12))
    offsets = samples(values, "offset", 12)
    assert offsets[0] == pytest.approx(7.722069541325e-04)
    assert offsets[11] == pytest.approx(-2.36113607099e-03)
    assert samples(values, "ratio", 12)[3] == pytest.approx(6.665714167204e-01)


def test_a_missing_value_fails():
    text = (CASES / "budget_blocks.log").read_text()
    with pytest.raises(BudgetError, match="offset_12"):
        read_values(text, sample_names("offset", 13))


@pytest.mark.parametrize("line", ["offset_1 = 1.2e-0x", "offset_1 =", "offset_1 = 1e-3 V",
                                  "offset_1 1e-3"])
def test_a_garbled_line_fails(line):
    with pytest.raises(BudgetError, match="garbled"):
        read_values(f"offset_0 = 1e-3\n{line}\n", ["offset_0", "offset_1"])


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_a_value_that_is_not_finite_fails(value):
    with pytest.raises(BudgetError):
        read_values(f"offset_0 = {value}\n", ["offset_0"])


def test_a_value_printed_twice_fails():
    with pytest.raises(BudgetError, match="twice"):
        read_values("offset_0 = 1e-3\noffset_0 = 2e-3\n", ["offset_0"])


def test_too_few_samples_fail():
    values = {name: 1e-3 for name in sample_names("offset", 40)}
    with pytest.raises(BudgetError, match="missing"):
        samples({k: v for k, v in values.items() if k != "offset_17"}, "offset", 40)
    with pytest.raises(BudgetError, match="at least"):
        samples(values, "offset", 5)
