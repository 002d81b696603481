import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "layout"))

import buffer  # noqa: E402
import error_amp  # noqa: E402
import pass_array  # noqa: E402


# PASS ARRAY

def test_channel_one_row_as_drawn():
    assert pass_array.row_plan(100) == [("dummy", 2), ("pass", 24), ("sense", 1), ("pass", 26), ("dummy", 2)]


def test_channel_two_row():
    assert pass_array.row_plan(24) == [("dummy", 2), ("pass", 5), ("sense", 1), ("pass", 7), ("dummy", 2)]


@pytest.mark.parametrize("fingers", [24, 100])
def test_row_holds_half_the_pass_fingers_left_of_centre(fingers):
    plan = pass_array.row_plan(fingers)
    assert sum(count for kind, count in plan if kind == "pass") == fingers // 2
    kinds = [kind for kind, count in plan for _ in range(count)]
    sense = kinds.index("sense")
    assert sense < (len(kinds) - 1) / 2
    assert kinds[0:2] == kinds[-2:] == ["dummy", "dummy"]


def test_sense_device_takes_its_own_width():
    assert pass_array.entries(24, 5)["pmos_w5_l0.45_ng1"] == ["pmosHV", {"w": "5u", "l": "0.45u", "ng": "1"}]
    assert "pmos_w10_l0.45_ng1" in pass_array.ENTRIES


# BUFFER

@pytest.mark.parametrize("width, fingers, row", [(216, 36, ("p", 108, 2, 18)), (60, 10, ("p", 30, 2, 5))])
def test_pull_up_rows(width, fingers, row):
    assert buffer.pull_up_row(width, fingers) == row


def test_pull_up_needs_two_equal_rows():
    with pytest.raises(SystemExit, match="even finger count"):
        buffer.pull_up_row(60, 9)


# ERROR AMPLIFIER

def test_channel_one_amplifier_as_drawn():
    assert error_amp.block_width(16.3) == 122.0
    assert error_amp.vsense_line(16.3) == (20.75, 21.25)


def test_larger_cc_widens_the_block_and_lifts_vsense():
    assert error_amp.block_width(22) == 127.7
    assert error_amp.vsense_line(22) == (26.45, 26.95)
    assert {"cmim_w22_l22", "cmim_w12_l12"} <= set(error_amp.entries(22, 12))
