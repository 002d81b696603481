import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from armfast.model import (FitError, amplifier_poles, current_buffer_path, fb_capacitance, fit, fit_unity,
                           gate_network, model_card, pass_current, pass_law, value_at, wire_capacitance)

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])


# PASS LAW

def test_square_law_gives_exponent_two():
    k, vt = 20e-3, 0.45
    gm = lambda i: 2 * math.sqrt(k * i)  # noqa: E731
    exponent, v0 = pass_law(0.5e-3, vt + math.sqrt(0.5e-3 / k), gm(0.5e-3), 5e-3, gm(5e-3))
    assert exponent == pytest.approx(2.0)
    assert v0 == pytest.approx(vt)


def test_power_law_is_recovered_and_passes_both_points():
    exponent, v0, vsg_light = 2.5, 0.5, 0.7
    i_heavy_vsg = v0 + (vsg_light - v0) * 10 ** (1 / exponent)
    gm_light = exponent * 0.5e-3 / (vsg_light - v0)
    gm_heavy = exponent * 5e-3 / (i_heavy_vsg - v0)
    fitted, fitted_v0 = pass_law(0.5e-3, vsg_light, gm_light, 5e-3, gm_heavy)
    assert fitted == pytest.approx(exponent)
    assert fitted_v0 == pytest.approx(v0)
    assert pass_current(i_heavy_vsg, fitted, fitted_v0, 0.5e-3, vsg_light) == pytest.approx(5e-3)


@pytest.mark.parametrize("gm_heavy", [6.25e-3, 62.5e-3, 2e-3])
def test_pass_law_refuses_gm_outside_a_mos_law(gm_heavy):
    with pytest.raises(FitError):
        pass_law(0.5e-3, 0.7, 6.25e-3, 5e-3, gm_heavy)


def test_pass_law_needs_the_loads_in_order():
    with pytest.raises(FitError):
        pass_law(5e-3, 1.0, 25e-3, 0.5e-3, 6e-3)


# AMPLIFIER POLES

def gm_ratio(f, mirror, common):
    return 0.5 * (1 + 1 / (1 + 1j * f / mirror)) / (1 + 1j * f / common)


@pytest.mark.parametrize("mirror, common", [(15e6, 90e6), (40e6, 30e6), (8e6, 200e6)])
def test_amplifier_poles_are_recovered(mirror, common):
    fitted_mirror, fitted_common = amplifier_poles(gm_ratio(10e6, mirror, common), 10e6)
    assert fitted_mirror == pytest.approx(mirror, rel=1e-6)
    assert fitted_common == pytest.approx(common, rel=1e-6)


def test_amplifier_poles_refuse_a_ratio_with_no_lag():
    with pytest.raises(FitError):
        amplifier_poles(1.2 + 0.1j, 10e6)


# GATE NETWORK

def gate_c(f, fast, slow, tau):
    return fast + slow / (1 + (2 * math.pi * f * tau) ** 2)


def test_gate_network_is_recovered():
    fast, slow, tau = 1.4e-12, 1.6e-12, 100e-9
    c = [gate_c(f, fast, slow, tau) for f in (1e4, 1e6, 1e7)]
    fitted = gate_network(*c, 1e6, 1e7)
    assert fitted[0] == pytest.approx(fast, rel=2e-3)
    assert fitted[1] == pytest.approx(slow, rel=2e-3)
    assert fitted[2] == pytest.approx(tau, rel=2e-3)


def test_gate_network_refuses_a_rising_capacitance():
    with pytest.raises(FitError):
        gate_network(1.4e-12, 2.5e-12, 3.0e-12, 1e6, 1e7)


# DIVIDER

def divider_ratio(f, r_top, r_bottom, c_fb, c_ff):
    s = 2j * math.pi * f
    return (1 / r_top + s * c_ff) / (1 / r_top + 1 / r_bottom + s * (c_fb + c_ff))


@pytest.mark.parametrize("c_ff", [0.0, 0.25e-12, 1e-12])
def test_fb_capacitance_is_recovered(c_ff):
    ratio = divider_ratio(1e7, 120e3, 240e3, 0.08e-12, c_ff)
    assert fb_capacitance(ratio, 120e3, 240e3, c_ff, 1e7) == pytest.approx(0.08e-12, rel=1e-9)


def test_fb_capacitance_moves_with_a_wrong_capacitor():
    ratio = divider_ratio(1e7, 120e3, 240e3, 0.08e-12, 0.25e-12)
    assert fb_capacitance(ratio, 120e3, 240e3, 0.5e-12, 1e7) > 2 * 0.08e-12


def test_fb_capacitance_refuses_a_lead_that_no_capacitance_at_fb_explains():
    # the capacitor left out of a divider that has one leaves a negative C_fb
    with pytest.raises(FitError):
        fb_capacitance(divider_ratio(1e7, 120e3, 240e3, 0.02e-12, 0.25e-12), 120e3, 240e3, 0.0, 1e7)


# CURRENT-BUFFER PATH

def cc_path(f, c_c, g_sb, gm_c, c_sb):
    s = 2j * math.pi * f
    v_sb = s * c_c / (g_sb + s * (c_c + c_sb))
    return s * c_c * (1 - v_sb), gm_c * v_sb, v_sb


KNOWN_CC = {"c_c": 0.4e-12, "g_sb": 0.5e-3, "gm_c": 0.45e-3, "c_sb": 0.15e-12}


def test_current_buffer_path_is_recovered():
    i_cc, i_low, v_low = cc_path(1e5, **KNOWN_CC)
    _, i_high, _ = cc_path(1e7, **KNOWN_CC)
    fitted = current_buffer_path(1e5, i_cc, i_low, v_low, 1e7, i_high)
    for key, value in KNOWN_CC.items():
        assert fitted[key] == pytest.approx(value, rel=1e-6), key


def test_current_buffer_path_refuses_a_reversed_cc_current():
    i_cc, i_low, v_low = cc_path(1e5, **KNOWN_CC)
    _, i_high, _ = cc_path(1e7, **KNOWN_CC)
    with pytest.raises(FitError):
        current_buffer_path(1e5, -i_cc, i_low, v_low, 1e7, i_high)


# READING

def test_value_at_picks_the_exact_frequency_and_refuses_others():
    data = {"frequency": FREQUENCIES, "i(x)": FREQUENCIES * 2}
    assert value_at(data, "i(x)", 1e5) == pytest.approx(2e5)
    with pytest.raises(FitError):
        value_at(data, "i(x)", 2e5)
    with pytest.raises(FitError):
        value_at(data, "i(y)", 1e5)


def test_value_at_refuses_a_non_finite_value():
    data = {"frequency": FREQUENCIES, "i(x)": np.array([1, 2, np.nan, 4, 5, 6], dtype=float)}
    with pytest.raises(FitError):
        value_at(data, "i(x)", 1e5)


def test_wire_capacitance_sums_the_wires_of_one_net():
    text = "\n".join(["X0 a b c sg13_hv_pmos w=1u l=1u",
                      "Cw0 n1 VIN 2e-15", "Cw1 VSS n1 3e-15", "Cw2 gate n1 1e-15", "Cw3 gate VIN 5e-15",
                      "C4 xea_n1x VSS 9e-15"])
    assert wire_capacitance(text, "n1")[0] == pytest.approx(6e-15)
    assert wire_capacitance(text, "N1", exclude=("vin",))[0] == pytest.approx(4e-15)
    assert wire_capacitance(text, "gate")[0] == pytest.approx(6e-15)
    assert wire_capacitance(text, "nosuch") == (0.0, False)


# WHOLE FIT ON A SYNTHETIC BLOCK SET

KNOWN = {"gm1": 20e-6, "mirror": 15e6, "common": 90e6, "r_out1": 50e6, "c_amp": 0.2e-12, "c_vin": 0.15e-12,
         "c_follower": 0.02e-12, "c_c": 0.4e-12, "g_sb": 0.5e-3, "gm_c": 0.45e-3, "c_sb": 0.1e-12,
         "c_out": 100e-12, "beta": 2 / 3, "r_divider": 360e3, "c_divider": 0.08e-12, "c_ff": 0.25e-12,
         "c_pair": 0.03e-12,
         "exponent": 2.5, "v0": 0.5, "vsg_light": 0.7, "vdd": 2.8, "vout_level": 1.8}
LOADS = {"l": {"i": 0.5e-3, "gain": 0.9, "g_ob": 1.4e-3, "gds": 30e-6, "c_fast": 1.4e-12, "c_slow": 1.6e-12,
               "tau": 100e-9, "c_gd": 0.17e-12, "n1": 1.43},
         "h": {"i": 5e-3, "gain": 0.78, "g_ob": 2.4e-3, "gds": 210e-6, "c_fast": 1.6e-12, "c_slow": 1.6e-12,
               "tau": 100e-9, "c_gd": 0.17e-12, "n1": 1.08}}


def synthetic_blocks():
    k = KNOWN
    s = 2j * math.pi * FREQUENCIES
    vsg = {side: k["v0"] + (k["vsg_light"] - k["v0"]) * (load["i"] / LOADS["l"]["i"]) ** (1 / k["exponent"])
           for side, load in LOADS.items()}
    gm = {side: k["exponent"] * LOADS[side]["i"] / (vsg[side] - k["v0"]) for side in LOADS}
    w = np.imag(s)
    z = {side: 1 / (load["g_ob"] + 1j * w * (load["c_fast"] + load["c_slow"] / (1 + (w * load["tau"]) ** 2)))
         for side, load in LOADS.items()}
    i_cc, i_n1_cc, v_sb = cc_path(FREQUENCIES, k["c_c"], k["g_sb"], k["gm_c"], k["c_sb"])
    ac_a = {"frequency": FREQUENCIES,
            "i(VN1A)": k["gm1"] * gm_ratio(FREQUENCIES, k["mirror"], k["common"]),
            "i(VXL)": -s * k["c_follower"], "i(VXH)": -s * k["c_follower"], "i(VCO)": -s * k["c_out"],
            "i(VFBA)": -s * k["c_pair"], "v(fbd)": divider_ratio(FREQUENCIES, k["r_divider"] / 3, 2 * k["r_divider"] / 3,
                                              k["c_divider"], k["c_ff"])}
    ac_b = {"frequency": FREQUENCIES, "i(VN1A)": i_n1_cc, "v(xeaa.sb)": v_sb, "i(VSNA)": -i_cc}
    ac_c = {"frequency": FREQUENCIES, "i(VN1A)": -(1 / k["r_out1"] + s * k["c_amp"])}
    ac_d = {"frequency": FREQUENCIES, "i(VN1A)": s * k["c_vin"], "i(VFF)": -s * k["c_ff"]}
    dc = {"vdd": k["vdd"], "vout_level": k["vout_level"], "v(fbd)": k["beta"] * k["vout_level"],
          "i(vd)": -k["vout_level"] / k["r_divider"], "i_n1_max": 2.5e-6, "i_n1_min": -2.4e-6,
          "i_up_light": 98e-6, "i_up_heavy": 188e-6, "i_sense_heavy": 100e-6}
    for side, load in LOADS.items():
        ac_a[f"v(gate{side})"] = np.full(FREQUENCIES.shape, load["gain"], dtype=complex)
        ac_a[f"i(VO{side.upper()})"] = -gm[side] * load["gain"] * np.ones(FREQUENCIES.shape)
        ac_b[f"v(gate{side})"] = z[side]
        ac_c[f"i(VO{side.upper()})"] = -load["gds"] * np.ones(FREQUENCIES.shape)
        ac_c[f"v(gate{side})"] = s * load["c_gd"] * z[side]
        dc[f"i(vo{side})"] = load["i"]
        dc[f"v(gate{side})"] = k["vdd"] - vsg[side]
        dc[f"v(n1{side})"] = load["n1"]
    whole = {"vout": 1.7995, "vref": 1.2, "i_load": 0.5e-3, "i_vin": 0.66e-3}
    wires = {"n1": 20e-15, "n1_vin": 2e-15, "gate": 175e-15, "gate_vout": 36e-15}
    return {"dc": dc, "ac_a": ac_a, "ac_b": ac_b, "ac_c": ac_c, "ac_d": ac_d}, whole, wires


def test_fit_recovers_a_synthetic_regulator():
    blocks, whole, wires = synthetic_blocks()
    p = fit(blocks, whole, wires)
    k = KNOWN
    assert p["gm1"] == pytest.approx(k["gm1"], rel=1e-6)
    assert p["mirror_pole"] == pytest.approx(k["mirror"], rel=1e-3)
    assert p["common_pole"] == pytest.approx(k["common"], rel=1e-3)
    assert p["r_out1"] == pytest.approx(k["r_out1"], rel=1e-3)
    assert p["c_n1_vin"] == pytest.approx(k["c_vin"] + 2e-15, rel=1e-3)
    assert p["c_n1"] == pytest.approx(k["c_amp"] - k["c_vin"] + k["c_follower"] + 18e-15, rel=1e-3)
    assert p["c_c"] == pytest.approx(k["c_c"], rel=1e-6)
    assert p["g_sb"] == pytest.approx(k["g_sb"], rel=1e-6)
    assert p["gm_c"] == pytest.approx(k["gm_c"], rel=1e-6)
    assert p["c_sb"] == pytest.approx(k["c_sb"], rel=1e-6)
    assert p["c_out"] == pytest.approx(k["c_out"], rel=1e-6)
    assert p["r_top"] == pytest.approx(k["r_divider"] / 3)
    assert p["r_bottom"] == pytest.approx(2 * k["r_divider"] / 3)
    assert p["c_ff"] == pytest.approx(k["c_ff"], rel=1e-6)
    assert p["c_fb"] == pytest.approx(k["c_divider"] + k["c_pair"], rel=1e-6)
    assert p["pass_exponent"] == pytest.approx(k["exponent"], rel=1e-6)
    assert p["pass_v0"] == pytest.approx(k["v0"], rel=1e-6)
    assert p["g_ob_light"] == pytest.approx(LOADS["l"]["g_ob"], rel=1e-3)
    assert p["g_ob_heavy"] == pytest.approx(LOADS["h"]["g_ob"], rel=1e-3)
    assert p["follower_gain_heavy"] == pytest.approx(0.78)
    assert p["lambda_light"] == pytest.approx(30e-6 / 0.5e-3)
    assert p["c_gate_slow"] == pytest.approx(1.6e-12, rel=5e-3)
    assert p["r_gate_slow"] == pytest.approx(100e-9 / 1.6e-12, rel=5e-3)
    assert p["c_gs_light"] == pytest.approx(1.4e-12 - 0.17e-12 + 175e-15 - 36e-15, rel=5e-3)
    assert p["c_gd"] == pytest.approx(0.17e-12 + 36e-15, rel=1e-3)
    assert p["sense_fraction"] == pytest.approx(0.02)
    assert p["offset"] == pytest.approx(2 / 3 * 1.7995 - 1.2)
    pass_total = 0.5e-3 + 1.7995 / k["r_divider"]
    assert p["i_quiescent"] == pytest.approx(0.66e-3 - pass_total * 1.02)


def test_fit_refuses_a_missing_vector():
    blocks, whole, wires = synthetic_blocks()
    del blocks["ac_b"]["v(xeaa.sb)"]
    with pytest.raises(FitError):
        fit(blocks, whole, wires)


def test_fit_refuses_a_reversed_gm1():
    blocks, whole, wires = synthetic_blocks()
    blocks["ac_a"]["i(VN1A)"] = -blocks["ac_a"]["i(VN1A)"]
    with pytest.raises(FitError):
        fit(blocks, whole, wires)


def test_model_card_lists_every_parameter():
    card = model_card("fit", {"gm1": 2.35e-5, "c_c": 4e-13})
    assert card == ".model fit armfast_ldo c_c=4e-13 gm1=2.35e-05\n"


# SECOND OUTPUT

WHOLE2 = {"vout": 1.2004, "vref": 1.2, "i_load": 0.2e-3, "i_vin": 0.29e-3, "i_min_load": 2.5e-6}


def unity_blocks():
    blocks, _, wires = synthetic_blocks()
    for name in ("v(fbd)", "i(vd)"):
        blocks["dc"].pop(name)
    blocks["ac_a"].pop("v(fbd)")
    blocks["ac_d"].pop("i(VFF)")
    return blocks, dict(WHOLE2), wires


def test_fit_unity_needs_no_divider_and_reads_the_settled_point_at_unity_feedback():
    p = fit_unity(*unity_blocks())
    assert not {"r_top", "r_bottom", "c_ff", "c_fb"} & set(p)
    assert p["offset"] == pytest.approx(0.4e-3)
    assert p["c_out"] == pytest.approx(KNOWN["c_out"] + KNOWN["c_pair"], rel=1e-6)
    assert p["i_min_load"] == 2.5e-6
    assert p["i_quiescent"] == pytest.approx(0.29e-3 - (0.2e-3 + 2.5e-6) * 1.02)


def test_fit_unity_shares_the_channel_fit_with_fit():
    first = fit(*synthetic_blocks())
    second = fit_unity(*unity_blocks())
    for key in set(first) & set(second) - {"offset", "i_quiescent", "c_out"}:
        assert second[key] == pytest.approx(first[key], rel=1e-12), key


def test_fit_unity_refuses_a_supply_current_below_the_load():
    blocks, whole, wires = unity_blocks()
    whole["i_vin"] = 0.1e-3
    with pytest.raises(FitError):
        fit_unity(blocks, whole, wires)


def test_model_card_gives_the_second_channel_the_suffix():
    card = model_card("fit", {"gm1": 2.35e-5}, {"gm1": 2.1e-5, "c_out": 5e-11})
    assert card == ".model fit armfast_ldo c_out_2=5e-11 gm1=2.35e-05 gm1_2=2.1e-05\n"


def test_card_of_both_fits_names_only_parameters_of_the_model():
    declared = set(re.findall(r"parameter real (\w+)", (ROOT / "model/armfast_ldo.va").read_text()))
    card = model_card("fit", fit(*synthetic_blocks()), fit_unity(*unity_blocks()))
    names = {field.split("=")[0] for field in card.split()[3:]}
    assert names <= declared
    assert {name[:-2] for name in declared if name.endswith("_2")} - declared == {"i_min_load"}


# EQUATIONS OF THE VERILOG-A MODEL

CARD = {"gm1": 20e-6, "i_limit": 2.5e-6, "r_out1": 1e6, "v_n1_rest": 1.43, "c_n1": 0.06e-12, "c_n1_vin": 0.16e-12,
        "mirror_pole": 15e6, "common_pole": 90e6, "c_c": 0.4e-12, "g_sb": 0.47e-3, "gm_c": 0.47e-3, "c_sb": 0.1e-12,
        "r_top": 120e3, "r_bottom": 240e3, "c_fb": 0.1e-12, "offset": 1e-3,
        "load_light": 0.5e-3, "load_heavy": 5e-3, "g_ob_light": 1.4e-3, "g_ob_heavy": 2.4e-3,
        "follower_gain_light": 0.9, "follower_gain_heavy": 0.78, "gate_offset_light": 0.83, "gate_offset_heavy": 0.99,
        "i_up_light": 98e-6, "i_up_heavy": 188e-6, "sense_fraction": 0.02, "g_up": 1e-6,
        "pass_exponent": 2.5, "pass_v0": 0.5, "vsg_light": 0.7, "lambda_light": 0.06, "lambda_heavy": 0.04,
        "c_gs_light": 1.2e-12, "c_gs_heavy": 1.4e-12, "c_gd": 0.2e-12, "c_gate_slow": 1.6e-12, "r_gate_slow": 62e3,
        "c_out": 100e-12, "i_quiescent": 145e-6, "i_off": 2e-9, "soft_start_tau": 1.6e-6}
VOUT_IDEAL = (1.2 + CARD["offset"]) * 1.5
SECOND = {key: value for key, value in CARD.items() if key not in ("r_top", "r_bottom", "c_fb")} | {
    "offset": -0.5e-3, "c_c": 0.73e-12, "load_light": 0.2e-3, "load_heavy": 2e-3, "i_up_light": 33e-6,
    "i_up_heavy": 108e-6, "sense_fraction": 0.042, "c_out": 50e-12, "i_quiescent": 75e-6, "i_off": 3e-9,
    "i_min_load": 2.5e-6}


def simulate(osdi, tmp_path, body, control, card=None, second=None):
    parameters = {**CARD, **(card or {})}
    deck = tmp_path / "deck.sp"
    deck.write_text("* model equations\n" + model_card("dut", parameters, {**SECOND, **(second or {})}) + body
                    + f"\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip().startswith("r_"):
            values[name.strip()] = float(value.split()[0])
    return values


SUPPLIES = ("Vin vin 0 {vin}\nVref vref 0 1.2\nVen en 0 {en}\nVen2 en2 0 {en2}\n"
            "Ndut vin 0 vout vref en 0 0 0 0 en2 vout2 dut\n")


def test_output_sits_at_the_reference_over_beta_and_draws_the_quiescent_current(osdi, tmp_path):
    vin = VOUT_IDEAL + 1.0
    body = SUPPLIES.format(vin=vin, en=1.2, en2=0) + "Iload vout 0 0.5m\n"
    values = simulate(osdi, tmp_path, body, 'op\necho "r_vout = $&v(vout)"\necho "r_iin = $&i(Vin)"',
                      {"r_out1": 1e12, "vsd_rest": 1.0})
    assert values["r_vout"] == pytest.approx(VOUT_IDEAL, abs=1e-5)
    i_pass = 0.5e-3 + VOUT_IDEAL / 360e3
    pull_up = CARD["g_up"] * CARD["vsg_light"]
    expected = CARD["i_quiescent"] + i_pass * (1 + CARD["sense_fraction"]) + pull_up + SECOND["i_off"]
    assert -values["r_iin"] == pytest.approx(expected, rel=2e-4)


def test_disabled_regulator_holds_the_output_low_and_leaks_only(osdi, tmp_path):
    body = SUPPLIES.format(vin=2.8, en=0.0, en2=0.0) + "Rload vout 0 10k\n"
    values = simulate(osdi, tmp_path, body, 'op\necho "r_vout = $&v(vout)"\necho "r_vout2 = $&v(vout2)"\n'
                      'echo "r_iin = $&i(Vin)"')
    assert abs(values["r_vout"]) < 1e-3
    assert abs(values["r_vout2"]) < 1e-3
    assert -values["r_iin"] == pytest.approx(CARD["i_off"] + SECOND["i_off"], rel=0.05)


def test_low_frequency_output_resistance_follows_the_loop_gain(osdi, tmp_path):
    # Gain and level held equal at both loads, so the gate follows N1 by follower_gain alone.
    vin = VOUT_IDEAL + 1.0
    body = SUPPLIES.format(vin=vin, en=1.2, en2=0) + "Iload vout 0 DC 0.5m AC 1\n"
    held = {"vsd_rest": 1.0, "follower_gain_heavy": CARD["follower_gain_light"],
            "gate_offset_heavy": CARD["gate_offset_light"], "lambda_heavy": CARD["lambda_light"]}
    values = simulate(osdi, tmp_path, body, 'ac lin 1 1 1\nlet z = mag(v(vout))\necho "r_z = $&z"', held)
    current = 0.5e-3 + VOUT_IDEAL / 360e3
    exponent, v0, vsg_light = CARD["pass_exponent"], CARD["pass_v0"], CARD["vsg_light"]
    gm_pass = exponent * current / ((vsg_light - v0) * (current / 0.5e-3) ** (1 / exponent))
    follower = CARD["follower_gain_light"] * CARD["g_ob_light"] / (CARD["g_ob_light"] + CARD["g_up"])
    loop = gm_pass * follower * CARD["gm1"] * CARD["r_out1"] * 2 / 3
    conductance = loop + CARD["lambda_light"] * current + 1 / 360e3
    assert values["r_z"] == pytest.approx(1 / conductance, rel=0.01)


def test_output_follows_the_soft_start_ramp(osdi, tmp_path):
    vin = 2.8
    body = (SUPPLIES.format(vin=vin, en="PWL(0 0 1u 0 1.001u 1.2)", en2=0) + "Rload vout 0 3.6k\n")
    tau = CARD["soft_start_tau"]
    control = (f"tran 2n {1e-6 + 6 * tau}\n"
               f'meas tran r_at_tau find v(vout) at={1e-6 + tau}\n'
               f'meas tran r_final find v(vout) at={1e-6 + 5.9 * tau}\n')
    values = simulate(osdi, tmp_path, body + ".options method=gear reltol=1e-4\n", control)
    assert values["r_final"] == pytest.approx(VOUT_IDEAL, rel=0.01)
    assert values["r_at_tau"] / values["r_final"] == pytest.approx(1 - math.exp(-1), abs=0.05)


def test_second_output_sits_at_the_reference_at_unity_feedback(osdi, tmp_path):
    body = SUPPLIES.format(vin=2.8, en=0.0, en2=1.2) + "Iload vout2 0 0.2m\n"
    values = simulate(osdi, tmp_path, body, 'op\necho "r_vout2 = $&v(vout2)"\necho "r_iin = $&i(Vin)"',
                      second={"r_out1": 1e12, "vsd_rest": 1.6})
    assert values["r_vout2"] == pytest.approx(1.2 + SECOND["offset"], abs=1e-5)
    i_pass = 0.2e-3 + SECOND["i_min_load"]
    pull_up = SECOND["g_up"] * SECOND["vsg_light"]
    expected = SECOND["i_quiescent"] + i_pass * (1 + SECOND["sense_fraction"]) + pull_up + CARD["i_off"]
    assert -values["r_iin"] == pytest.approx(expected, rel=2e-4)


def test_disabled_second_output_holds_vout2_low_and_leaves_the_first_alone(osdi, tmp_path):
    control = 'op\necho "r_vout = $&v(vout)"\necho "r_vout2 = $&v(vout2)"'
    loads = "Iload vout 0 0.5m\nRload2 vout2 0 6k\n"
    alone = simulate(osdi, tmp_path, SUPPLIES.format(vin=2.8, en=1.2, en2=0) + loads, control,
                     second={"r_out1": 1e12})
    both = simulate(osdi, tmp_path, SUPPLIES.format(vin=2.8, en=1.2, en2=1.2) + loads, control,
                    second={"r_out1": 1e12})
    assert abs(alone["r_vout2"]) < 1e-3
    assert both["r_vout2"] == pytest.approx(1.2 + SECOND["offset"], abs=1e-5)
    assert alone["r_vout"] == pytest.approx(both["r_vout"], abs=1e-9)
