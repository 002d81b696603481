import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from armfast.logic import (VECTORS, LogicError, TrimState, check_walk, code_of, held_request, read_reset_log,
                           sel_of, target_of)
from armfast.waveform import WaveformError, Waveforms, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1e-6
HIGH = 1.2
RAMP = 0.1e-9
DELAY = 2e-9


# CODES AND THE REFERENCE MODEL

def test_select_lines_are_low_at_code_8_and_change_one_line_a_step():
    assert sel_of(8) == 0
    assert [code_of(sel_of(code)) for code in range(16)] == list(range(16))
    assert all(bin(sel_of(code) ^ sel_of(code + 1)).count("1") == 1 for code in range(15))
    assert target_of(0b0000) == 8 and target_of(0b0111) == 15 and target_of(0b1000) == 0


def test_a_change_between_two_edges_is_first_stepped_four_edges_later():
    state = TrimState()
    codes = []
    for trim in [0b0011] * 8:
        state = state.clock(trim)
        codes.append(state.code)
    assert codes == [8, 8, 8, 8, 9, 10, 11, 11]


def test_a_word_seen_once_is_never_the_request():
    state = TrimState()
    for trim in [0, 0, 0, 0b0101, 0b1101, 0b1101, 0b1101, 0b1101]:
        state = state.clock(trim)
        assert state.request in (0, 0b1101)
    assert held_request([0, 0, 0b0101, 0b1101]) == 0
    assert held_request([0, 0, 0b0101, 0b1101, 0b1101]) == 0b1101


# SYNTHETIC RUNS OF THE BENCH
# Each word applies at its edge number; a pair of words on one edge straddles it bit by bit.

SCHEDULE = {10: 0b0011, 20: 0b1011, 34: 0b1000, 44: 0b0111, 66: 0b1000, 88: 0b0000, 128: 0b1000}
STRADDLES = {104: (0b0101, 0b1101), 116: (0b1001, 0b0001)}
RESETS = [(0.0, 2.2e-6), (135.0e-6, 136.2e-6)]
END = 150e-6


def vout_of(code):
    return 1.2 * 360e3 / (240e3 - (code - 8) * 1.2e3)


def step_wave(changes, start):
    """Times and levels of a line that starts at start and takes each (time, level) with a short ramp."""
    times, levels, value = [0.0], [start], start
    for time, new in sorted(changes):
        if new != value:
            times += [time, time + RAMP]
            levels += [value, new]
            value = new
    return times, levels


def synthesize(sel_override=None, vout_scale=1.0, rstn_start=0.0):
    edges = 0.5e-6 + PERIOD * np.arange(int(END / PERIOD))
    words = [(PERIOD * start, word) for start, word in SCHEDULE.items()]
    for k, (early, late) in STRADDLES.items():
        words += [(edges[k] - 2e-9, early), (edges[k] + 2e-9, late)]
    words.sort()
    trim_changes = [[(time, HIGH * (word >> bit & 1)) for time, word in words] for bit in range(4)]
    word_at_edge = [max([(0.0, 0)] + [change for change in words if change[0] < edge])[1] for edge in edges]

    # REFERENCE OUTPUTS
    events = [(edge, "edge", k) for k, edge in enumerate(edges)] + [(fall, "reset", None) for fall, _ in RESETS]
    events.sort(key=lambda event: event[0])
    state, sel_changes, first_changes, vout_changes = TrimState(), [], [], []
    for time, kind, k in events:
        in_reset = any(fall <= time < rise for fall, rise in RESETS)
        state = TrimState() if kind == "reset" or in_reset else state.clock(word_at_edge[k])
        sel = sel_of(state.code) if sel_override is None else sel_override(state.code)
        sel_changes.append((time + DELAY, sel))
        first_changes.append((time + DELAY, state.sync_first))
        vout_changes.append((time + 50e-9, vout_of(state.code)))

    data = Waveforms()
    grid = np.arange(0.0, END, 10e-9)
    waves = {"v(clk)": step_wave([(e, HIGH) for e in edges] + [(e + PERIOD / 2, 0.0) for e in edges], 0.0),
             "v(rstn)": step_wave([(r, HIGH) for _, r in RESETS] + [(f, 0.0) for f, _ in RESETS if f > 0], rstn_start)}
    for bit in range(4):
        waves[f"v(trim{bit})"] = step_wave(trim_changes[bit], 0.0)
        waves[f"v(sel{bit})"] = step_wave([(t, HIGH * (s >> bit & 1)) for t, s in sel_changes], 0.0)
        waves[f"v(first{bit})"] = step_wave([(t, HIGH * (s >> bit & 1)) for t, s in first_changes], 0.0)
    corners = np.unique(np.concatenate([grid] + [np.asarray(times) for times, _ in waves.values()]))
    data["time"] = corners
    for name, (times, levels) in waves.items():
        data[name] = np.interp(corners, times, levels)
    settled = vout_of(8)
    vout_times, vout_levels = step_wave(vout_changes, settled)
    levels = np.interp(corners, vout_times, vout_levels)
    data["v(vout)"] = settled + (levels - settled) * vout_scale
    return data


def test_known_run_passes_every_check():
    result = check_walk(synthesize())
    assert result.failures == 0, result.messages
    assert result.checks["code"] == 150 and result.checks["coverage"] == 5
    assert result.checks["target"] > 60 and result.checks["line"] > 140


def test_binary_select_lines_fail_the_line_check():
    result = check_walk(synthesize(sel_override=lambda code: code ^ 0b1000))
    assert result.failures > 0
    assert any("select lines toggled" in message for message in result.messages)


def test_short_output_steps_fail_the_vout_check():
    result = check_walk(synthesize(vout_scale=0.3))
    assert any("VOUT moved" in message for message in result.messages)
    assert not any("expected" in message for message in result.messages)


def test_a_run_without_reset_at_the_start_is_refused():
    with pytest.raises(LogicError, match="RSTN"):
        check_walk(synthesize(rstn_start=HIGH))


def test_an_input_on_the_clock_edge_is_refused():
    data = synthesize()
    time = np.asarray(data["time"])
    data["v(trim2)"] = np.where(time > 30.5e-6, HIGH, 0.0)
    with pytest.raises(LogicError, match="too close"):
        check_walk(data)


def test_a_missing_vector_is_refused():
    data = synthesize()
    del data["v(first3)"]
    with pytest.raises(LogicError, match="first3"):
        check_walk(data)


def test_a_truncated_wrdata_file_is_refused(tmp_path):
    path = tmp_path / "trim_walk.dat"
    rows = "\n".join(" ".join(f"{value:.6e}" for value in [k * 1e-9] + [0.0] * (len(VECTORS))) for k in range(5))
    path.write_text(" time " + " ".join(VECTORS) + "\n" + rows + " 1.0")
    with pytest.raises(WaveformError):
        read_wrdata(path, VECTORS)


# RESET TEST

def test_reset_log_gives_its_counts():
    assert read_reset_log("unknown_outputs = 0\nreset_checks = 116\n$finish called\n") == (0, 116)


@pytest.mark.parametrize("text", ["", "unknown_outputs = 0\n", "unknown_outputs = 0\nreset_checks = 0\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\nreset_checks = 4\n",
                                  "unknown_outputs = x\nreset_checks = 4\n"])
def test_a_reset_log_without_both_counts_is_refused(text):
    with pytest.raises(LogicError):
        read_reset_log(text)


def run_reset_test(tmp_path, rtl):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed, so the reset test cannot run")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "reset_test.vvp"), "-s", "reset_test",
                    str(ROOT / "benches/logic/reset_test.sv"), str(rtl)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "reset_test.vvp")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_reset_log(result.stdout)


def test_reset_test_passes_the_trim_logic(tmp_path):
    unknown, checks = run_reset_test(tmp_path, ROOT / "rtl/ldo_trim.sv")
    assert unknown == 0 and checks > 100


def test_reset_test_counts_select_lines_left_out_of_reset(tmp_path):
    text = (ROOT / "rtl/ldo_trim.sv").read_text()
    assert "            sel <= '0;\n" in text
    rtl = tmp_path / "ldo_trim.sv"
    rtl.write_text(text.replace("            sel <= '0;\n", ""))
    unknown, _ = run_reset_test(tmp_path, rtl)
    assert unknown > 0


# TAPPED DIVIDER OF THE MODEL

@pytest.mark.parametrize("code, logic_high", [(0, 1.08), (8, 1.2), (11, 1.32), (15, 1.08)])
def test_model_output_follows_the_selected_tap(osdi, tmp_path, code, logic_high):
    sel = sel_of(code)
    lines = "\n".join(f"Vsel{bit} sel{bit} 0 {logic_high * (sel >> bit & 1)}" for bit in range(4))
    deck = (f"* model trim\n{lines}\nVin vin 0 2.8\nVref vref 0 1.2\nVen en 0 1.2\nRload vout 0 1.8k\n"
            "Ndut vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 dut\n.model dut armfast_ldo\n"
            '.control\nset num_threads=1\nop\necho "r_vout = $&v(vout)"\n.endc\n.end\n')
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    vout = next(float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("r_vout"))
    assert vout == pytest.approx(vout_of(code), rel=2e-4)
