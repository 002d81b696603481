import numpy as np
import pytest

from armfast.trim import (TrimError, code_table, excursion_mv, moving_run, plateaus, range_pct,
                          rising_edges, steps_pct, trimmed, write_response)

CODES = np.arange(16.0)


def divider_outputs(vref=1.2, segment=1.2e3, bottom=231.6e3, total=360e3):
    """VOUT of the planned string: code c leaves (15 - c) segments above Rbot."""
    return vref * total / (bottom + (15 - CODES) * segment)


# CODE TABLE

def test_code_table_accepts_the_sixteen_codes():
    vout = divider_outputs()
    assert np.array_equal(code_table(CODES, vout), vout)


@pytest.mark.parametrize("codes", [np.arange(15.0), np.arange(1.0, 17.0), CODES[::-1]])
def test_code_table_rejects_other_codes(codes):
    with pytest.raises(TrimError):
        code_table(codes, np.linspace(1.7, 1.9, codes.size))


def test_code_table_rejects_a_missing_or_garbled_output():
    vout = divider_outputs()
    with pytest.raises(TrimError):
        code_table(CODES, vout[:-1])
    vout[3] = np.nan
    with pytest.raises(TrimError):
        code_table(CODES, vout)
    with pytest.raises(TrimError):
        code_table(CODES, np.zeros(16))


def test_steps_of_the_planned_string():
    steps = steps_pct(divider_outputs())
    assert steps.size == 15
    # 432 kOhm V over the resistance below the tap, code 0 to 1 and code 14 to 15, over 1.8 V
    assert steps[0] == pytest.approx((432 / 248.4 - 432 / 249.6) / 1.8 * 100, abs=1e-9)
    assert steps[-1] == pytest.approx((432 / 231.6 - 432 / 232.8) / 1.8 * 100, abs=1e-9)
    assert 0.46 < steps.min() < steps.max() < 0.54


def test_steps_of_a_reversed_string_are_negative():
    assert np.all(steps_pct(divider_outputs()[::-1]) < 0)


def test_range_about_code_8_both_ways():
    vout = divider_outputs()
    up, down = range_pct(vout)
    assert vout[8] == pytest.approx(1.8, abs=1e-12)
    assert up == pytest.approx((1.86528 / 1.8 - 1) * 100, abs=0.01)
    assert down == pytest.approx((1 - 1.73077 / 1.8) * 100, abs=0.01)
    skewed = vout.copy()
    skewed[-1] += 0.01
    assert range_pct(skewed)[0] > up and range_pct(skewed)[1] == pytest.approx(down)


def test_trimmed_picks_the_nearest_code_in_both_orders():
    vout = divider_outputs(vref=1.2 * 0.98)
    best, error = trimmed(vout)
    assert vout[best] == pytest.approx(1.8, abs=5e-3)
    assert error == pytest.approx(abs(vout[best] - 1.8) * 1e3)
    assert np.all(np.abs(vout - 1.8) * 1e3 >= error - 1e-12)
    levels = np.full(16, 2.0)
    levels[3], levels[11] = 1.803, 1.798
    assert trimmed(levels) == (11, pytest.approx(2.0))
    levels[3], levels[11] = 1.798, 1.803
    assert trimmed(levels) == (3, pytest.approx(2.0))


# TRIM TRANSIENT

def staircase(levels, period=1e-6, first_edge=0.5e-6, points=200, overshoot=0.0):
    """A clock with one rising edge a period and VOUT stepping to levels[k] after edge k."""
    edges = first_edge + period * np.arange(len(levels) + 1)
    time = np.linspace(0, edges[-1], points * (len(levels) + 1) + 1)
    clock = np.where(((time - first_edge) % period) < period / 2, 1.2, 0.0)
    clock[time < first_edge] = 0.0
    vout = np.full(time.size, levels[0])
    for k, level in enumerate(levels):
        after = time >= edges[k]
        vout[after] = level
        if k and level != levels[k - 1]:
            bump = after & (time < edges[k] + 0.05 * period)
            vout[bump] = level + overshoot * np.sign(level - levels[k - 1])
    return time, clock, vout, edges


def test_rising_edges_of_a_clock():
    time, clock, _, edges = staircase([1.8] * 5)
    found = rising_edges(time, clock, 0.6)
    assert found.size == 5
    assert np.allclose(found, edges[:5], atol=(time[1] - time[0]))


def test_rising_edges_refuse_garbled_input():
    with pytest.raises(TrimError):
        rising_edges(np.array([0.0, 1.0, 0.5]), np.array([0.0, 1.0, 0.0]), 0.5)
    with pytest.raises(TrimError):
        rising_edges(np.array([0.0, 1.0]), np.array([0.0, np.nan]), 0.5)


def test_plateaus_follow_a_staircase():
    levels = [1.8, 1.8, 1.809, 1.818, 1.818]
    time, clock, vout, edges = staircase(levels)
    found = plateaus(time, vout, edges)
    assert np.allclose(found, levels, atol=1e-12)


def test_moving_run_counts_steps_and_refuses_a_stall():
    assert moving_run(np.array([1.8, 1.8, 1.809, 1.818, 1.818]), 2e-3).tolist() == [2, 3]
    with pytest.raises(TrimError):
        moving_run(np.array([1.8, 1.809, 1.809, 1.818]), 2e-3)
    with pytest.raises(TrimError):
        moving_run(np.full(5, 1.8), 2e-3)


def test_excursion_of_an_overshoot_in_both_directions():
    up = [1.8, 1.8, 1.809, 1.809]
    time, clock, vout, edges = staircase(up, overshoot=0.010)
    levels = plateaus(time, vout, edges)
    assert excursion_mv(time, vout, edges, levels, [1, 2, 3]) == pytest.approx(10.0, abs=1e-6)
    down = [1.809, 1.809, 1.8, 1.8]
    time, clock, vout, edges = staircase(down, overshoot=0.004)
    levels = plateaus(time, vout, edges)
    assert excursion_mv(time, vout, edges, levels, [1, 2, 3]) == pytest.approx(4.0, abs=1e-6)


def test_write_response_up_and_down():
    levels = [1.8, 1.8, 1.8, 1.809, 1.818, 1.827, 1.836, 1.836]
    time, clock, vout, edges = staircase(levels, overshoot=0.002)
    found = plateaus(time, vout, edges)
    steps, moved, worst = write_response(time, vout, edges, found, 1, 7, 1)
    assert moved == 4
    assert np.allclose(steps, 9.0, atol=1e-6)
    assert worst == pytest.approx(2.0, abs=1e-6)
    steps, moved, _ = write_response(time, vout, edges, found, 1, 7, -1)
    assert moved == 4 and np.all(steps < 0)


def test_write_response_refuses_a_stalled_write():
    levels = [1.8, 1.8, 1.809, 1.809, 1.818, 1.818]
    time, clock, vout, edges = staircase(levels)
    found = plateaus(time, vout, edges)
    with pytest.raises(TrimError):
        write_response(time, vout, edges, found, 1, 5, 1)


def test_write_response_refuses_periods_outside_the_run():
    levels = [1.8, 1.809]
    time, clock, vout, edges = staircase(levels)
    found = plateaus(time, vout, edges)
    with pytest.raises(TrimError):
        write_response(time, vout, edges, found, 0, 1, 1)
    with pytest.raises(TrimError):
        write_response(time, vout, edges, found, 1, 5, 1)
