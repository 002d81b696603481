"""Parameters of the Verilog-A model from block responses, and the model card."""
import math
import re

import numpy as np


class FitError(ValueError):
    pass



def _finite(value, name):
    try:
        number = complex(value)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name}: {value!r} is not a number") from error
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise FitError(f"{name}: {value!r} is not finite")
    return number if number.imag else number.real


def _positive(value, name):
    value = _finite(value, name)
    if isinstance(value, complex) or value <= 0:
        raise FitError(f"{name}: {value!r} must be a positive real number")
    return value


def value_at(data, vector, frequency):
    """One value of an AC vector at a frequency that the run holds exactly."""
    try:
        scale = np.asarray(data["frequency"], dtype=float)
        values = np.asarray(data[vector])
    except KeyError as error:
        raise FitError(f"the AC run holds no {error}") from error
    hits = np.flatnonzero(np.isclose(scale, frequency, rtol=1e-6))
    if hits.size != 1:
        raise FitError(f"{vector}: the AC run has no point at {frequency:g} Hz")
    return _finite(values[hits[0]], vector)


def capacitance(admittance, frequency):
    """C of Y = G + jwC."""
    return complex(admittance).imag / (2 * math.pi * frequency)


def fb_capacitance(ratio, r_top, r_bottom, c_ff, frequency):
    """Capacitance from FB to ground, lumped, from FB / VOUT at one frequency and the known C_ff.

    A lumped divider gives H = (1 / r_top + jw C_ff) / (1 / r_top + 1 / r_bottom + jw (C_ff + C_fb)).
    The string's own capacitance is distributed, so only the imaginary part is matched.
    """
    w = 2 * math.pi * frequency
    h = complex(ratio)
    if h == 0:
        raise FitError(f"divider: FB / VOUT is zero at {frequency:g} Hz")
    rest = (1 / r_top + 1j * w * c_ff) / h - (1 / r_top + 1 / r_bottom)
    return _positive(rest.imag / w - c_ff, "capacitance at FB")


def pass_law(i_light, vsg_light, gm_light, i_heavy, gm_heavy):
    """Power law I = I_light ((VSG - v0) / (VSG_light - v0))^a through both gm points.

    gm = a I / (VSG - v0) grows as I^(1 - 1/a), so the ratio of the two gm fixes a,
    and gm at the light load fixes v0.
    """
    for name, value in (("i_light", i_light), ("gm_light", gm_light),
                        ("i_heavy", i_heavy), ("gm_heavy", gm_heavy)):
        _positive(value, name)
    if i_heavy <= i_light:
        raise FitError("pass_law: the heavy load must carry more current than the light one")
    slope = math.log(gm_heavy / gm_light) / math.log(i_heavy / i_light)
    if not 0 < slope < 1:
        raise FitError(f"pass_law: gm grows as I^{slope:.3f}, outside a MOS law (0 to 1)")
    exponent = 1 / (1 - slope)
    overdrive = exponent * i_light / gm_light
    return exponent, vsg_light - overdrive


def pass_current(vsg, exponent, v0, i_light, vsg_light):
    return i_light * ((vsg - v0) / (vsg_light - v0)) ** exponent


def _bisect(function, low, high, steps=200):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise FitError("no root in the search range")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if f_low * function(middle) <= 0:
            high = middle
        else:
            low, f_low = middle, function(middle)
    return 0.5 * (low + high)


def amplifier_poles(ratio, frequency):
    """Mirror and common poles from gm1(jw) / gm1 at one frequency.

    The model's transconductance is gm1 (1 + 1 / (1 + s / w_m)) / 2 / (1 + s / w_c): side A's
    half of the pair current passes the PMOS mirror, and both halves the folding node. For a
    trial w_c, w_m follows from the ratio and must come out real, which fixes w_c.
    """
    ratio = complex(_finite(ratio, "gm1 ratio"))

    def mirror_term(y):
        return 1 / (2 * ratio * (1 + 1j * y) - 1)

    # The first crossing from zero is the fit with the highest common pole.
    grid = np.linspace(0.0, 10.0, 2001)
    signs = [mirror_term(y).real - 1 for y in grid]
    crossing = next((k for k in range(1, len(grid)) if signs[k - 1] < 0 <= signs[k]), None)
    if crossing is None:
        raise FitError(f"amplifier_poles: gm1 ratio {ratio:.4f} fits no pair of poles")
    y = _bisect(lambda y: mirror_term(y).real - 1, grid[crossing - 1], grid[crossing])
    x = mirror_term(y).imag
    if x <= 0 or y <= 0:
        raise FitError(f"amplifier_poles: gm1 ratio {ratio:.4f} needs a pole at zero or negative frequency")
    return frequency / x, frequency / y


def gate_network(c_low, c_mid, c_high, f_mid, f_high):
    """Gate capacitance as c_fast plus c_slow behind a resistor, from C(f) at three frequencies.

    C(f) = c_fast + c_slow / (1 + (w tau)^2), with c_low taken well below 1 / tau.
    """
    for name, value in (("c_low", c_low), ("c_mid", c_mid), ("c_high", c_high)):
        _positive(value, name)
    if not c_low > c_mid > c_high:
        raise FitError(f"gate_network: C(f) must fall with frequency, got {c_low:.3e} {c_mid:.3e} {c_high:.3e}")
    k = (f_high / f_mid) ** 2
    share = (c_low - c_mid) / (c_low - c_high)
    u = (k * share - 1) / (k * (1 - share))
    if u <= 0:
        raise FitError("gate_network: the three points fit no single RC branch")
    c_slow = (c_low - c_mid) * (1 + u) / u
    tau = math.sqrt(u) / (2 * math.pi * f_mid)
    c_fast = c_low - c_slow
    if c_fast <= 0:
        raise FitError("gate_network: the slow branch exceeds the whole gate capacitance")
    return c_fast, c_slow, tau


def current_buffer_path(f_low, i_cc_low, i_n1_low, v_sb_low, f_high, i_n1_high):
    """Cc path from VSENSE into N1, from a VSENSE drive of 1 V with N1 held.

    At f_low the current into Cc, the voltage at the cascode source and the current that
    reaches N1 give c_c, g_sb and gm_c. The model's path is then
    i_n1 = jw c_c gm_c / (g_sb + jw (c_c + c_sb)), and the phase of i_n1 at f_high fixes c_sb.
    """
    w_low, w_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    i_cc, i_n1, v_sb, i_n1_high = (complex(_finite(x, n)) for x, n in (
        (i_cc_low, "Cc current"), (i_n1_low, "N1 current"), (v_sb_low, "cascode source voltage"),
        (i_n1_high, "N1 current at f_high")))
    c_c = _positive((i_cc / (1 - v_sb)).imag / w_low, "Cc")
    g_sb = _positive((i_cc / v_sb).real, "cascode source conductance")
    gm_c = _positive((i_n1 / v_sb).real, "cascode transfer")
    delay = (1j * w_high * c_c * gm_c / g_sb / i_n1_high).imag / w_high
    c_sb = max(delay * g_sb - c_c, 0.0)
    return {"c_c": c_c, "g_sb": g_sb, "gm_c": gm_c, "c_sb": c_sb}


WIRE = re.compile(r"^\s*(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", re.IGNORECASE)


def wire_capacitance(netlist_text, net, exclude=()):
    """Sum of the extracted wire capacitors (C elements with a bare value) on a net."""
    net = net.lower()
    skip = {name.lower() for name in exclude}
    total = 0.0
    found = False
    for line in netlist_text.splitlines():
        match = WIRE.match(line)
        if not match:
            continue
        ends = {match.group(2).lower(), match.group(3).lower()}
        if net in ends:
            found = True
            other = (ends - {net}) or {net}
            if other & skip:
                continue
            total += float(match.group(4))
    return total, found


def _pair_capacitance(blocks):
    return max(-capacitance(value_at(blocks["ac_a"], "i(VFBA)", 1e6), 1e6), 0.0)


def _divider(blocks):
    """The tapped divider and the capacitance at FB, from the divider's own runs."""
    ac_amp, ac_vin, dc = blocks["ac_a"], blocks["ac_d"], blocks["dc"]
    p = {}
    ratio = dc["v(fbd)"] / dc["vout_level"]
    r_divider = dc["vout_level"] / _positive(-dc["i(vd)"], "divider current")
    p["r_top"] = r_divider * (1 - ratio)
    p["r_bottom"] = r_divider * ratio
    # The feedforward capacitor is read alone on a second copy of the divider, whose FB pin
    # reaches nothing else. The divider's distributed capacitance is lumped at FB, fitted to
    # its phase at 10 MHz.
    p["c_ff"] = _positive(-capacitance(value_at(ac_vin, "i(VFF)", 1e6), 1e6), "feedforward capacitance")
    p["c_fb"] = fb_capacitance(value_at(ac_amp, "v(fbd)", 1e7), p["r_top"], p["r_bottom"], p["c_ff"],
                               1e7) + _pair_capacitance(blocks)
    return p


def _channel(blocks, wires):
    """Amplifier, current-buffer path, buffer, pass device and output capacitor of one channel."""
    ac_amp, ac_cc, ac_out, ac_vin = blocks["ac_a"], blocks["ac_b"], blocks["ac_c"], blocks["ac_d"]
    dc = blocks["dc"]
    p = {}

    # OUTPUT CAPACITOR
    p["c_out"] = _positive(-capacitance(value_at(ac_amp, "i(VCO)", 1e6), 1e6), "output capacitance")

    # ERROR AMPLIFIER
    p["gm1"] = _positive(complex(value_at(ac_amp, "i(VN1A)", 1e3)).real, "gm1")
    p["r_out1"] = 1 / _positive(-complex(value_at(ac_out, "i(VN1A)", 1e3)).real, "N1 output conductance")
    c_amp = _positive(-capacitance(value_at(ac_out, "i(VN1A)", 1e6), 1e6), "N1 capacitance")
    c_vin = _positive(capacitance(value_at(ac_vin, "i(VN1A)", 1e6), 1e6), "N1 capacitance to VIN")
    c_follower = _positive(-capacitance(value_at(ac_amp, "i(VXL)", 1e6), 1e6), "follower input capacitance")
    p["c_n1_vin"] = c_vin + wires["n1_vin"]
    p["c_n1"] = max(c_amp - c_vin, 0.0) + c_follower + wires["n1"] - wires["n1_vin"]
    p["i_limit"] = _positive(0.5 * (dc["i_n1_max"] - dc["i_n1_min"]), "amplifier current limit")
    p["mirror_pole"], p["common_pole"] = amplifier_poles(complex(value_at(ac_amp, "i(VN1A)", 1e7)) / p["gm1"], 1e7)
    p["v_n1_rest"] = dc["v(n1l)"]
    # i(VSNA) is the current into the source, so the current into Cc is its negative.
    p.update(current_buffer_path(1e5, -complex(value_at(ac_cc, "i(VSNA)", 1e5)), value_at(ac_cc, "i(VN1A)", 1e5),
                                 value_at(ac_cc, "v(xeaa.sb)", 1e5), 1e7, value_at(ac_cc, "i(VN1A)", 1e7)))

    # PASS DEVICE
    vdd = dc["vdd"]
    loads = {}
    for tag, side in (("light", "l"), ("heavy", "h")):
        current = _positive(dc[f"i(vo{side})"], f"pass current, {tag}")
        gate_v = dc[f"v(gate{side})"]
        gain = complex(value_at(ac_amp, f"v(gate{side})", 1e3)).real
        gm_pass = _positive(-complex(value_at(ac_amp, f"i(VO{side.upper()})", 1e3)).real / gain, f"pass gm, {tag}")
        gds = _positive(-complex(value_at(ac_out, f"i(VO{side.upper()})", 1e3)).real, f"pass gds, {tag}")
        z_gate = complex(value_at(ac_cc, f"v(gate{side})", 1e3))
        z_gate_1m = complex(value_at(ac_cc, f"v(gate{side})", 1e6))
        c_gate, c_slow, tau = gate_network(*(capacitance(1 / complex(value_at(ac_cc, f"v(gate{side})", f)), f)
                                             for f in (1e4, 1e6, 1e7)), 1e6, 1e7)
        drive = complex(value_at(ac_out, f"v(gate{side})", 1e6))
        c_gd = _positive(capacitance(drive / z_gate_1m, 1e6), f"gate-drain capacitance, {tag}")
        loads[tag] = {"i": current, "vsg": vdd - gate_v, "gm": gm_pass, "gds": gds, "gain": gain,
                      "g_ob": 1 / _positive(z_gate.real, f"buffer output resistance, {tag}"),
                      "c_gs": c_gate - c_gd, "c_gd": c_gd, "c_slow": c_slow, "tau": tau,
                      "gate_offset": gate_v - gain * dc[f"v(n1{side})"],
                      "i_up": dc[f"i_up_{tag}"]}
    light, heavy = loads["light"], loads["heavy"]
    p["load_light"], p["load_heavy"] = light["i"], heavy["i"]
    p["pass_exponent"], p["pass_v0"] = pass_law(light["i"], light["vsg"], light["gm"], heavy["i"], heavy["gm"])
    p["vsg_light"] = light["vsg"]
    p["vsd_rest"] = vdd - dc["vout_level"]
    for tag, load in loads.items():
        p[f"lambda_{tag}"] = load["gds"] / load["i"]
        p[f"g_ob_{tag}"] = load["g_ob"]
        p[f"follower_gain_{tag}"] = load["gain"]
        p[f"gate_offset_{tag}"] = load["gate_offset"]
        p[f"i_up_{tag}"] = load["i_up"]
        p[f"c_gs_{tag}"] = load["c_gs"] + wires["gate"] - wires["gate_vout"]
    p["c_gd"] = 0.5 * (light["c_gd"] + heavy["c_gd"]) + wires["gate_vout"]
    p["c_gate_slow"] = 0.5 * (light["c_slow"] + heavy["c_slow"])
    p["r_gate_slow"] = 0.5 * (light["tau"] + heavy["tau"]) / p["c_gate_slow"]
    p["sense_fraction"] = dc["i_sense_heavy"] / heavy["i"]
    return p


def _settled(p, whole, beta, other):
    """Offset and quiescent current from the whole regulator before the step.

    other is the pass current that does not reach the load (divider or minimum-load sink).
    """
    p["offset"] = beta * whole["vout"] - whole["vref"]
    pass_total = whole["i_load"] + other
    p["i_quiescent"] = _positive(whole["i_vin"] - pass_total * (1 + p["sense_fraction"]), "quiescent current")
    for name, value in p.items():
        _finite(value, name)
    return p


def fit(blocks, whole, wires):
    """Channel 1's parameters from the block runs, the whole regulator's settled point and the wires.

    blocks: dict of DC values and AC data sets from the sub-block schematic runs.
    whole: VOUT, supply and load currents of the whole regulator before the step.
    wires: extracted wire capacitance on n1 and gate (zero for a schematic core).
    """
    p = _divider(blocks) | _channel(blocks, wires)
    beta = p["r_bottom"] / (p["r_top"] + p["r_bottom"])
    return _settled(p, whole, beta, whole["vout"] / (p["r_top"] + p["r_bottom"]))


def fit_unity(blocks, whole, wires):
    """Channel 2's parameters: the same blocks at unity feedback, with no divider.

    FB is the output itself, so the pair's input capacitance joins the output capacitor.
    whole["i_vin"] is the supply current that the channel adds, and whole["i_min_load"] the
    sink that it carries besides the load.
    """
    p = _channel(blocks, wires)
    p["c_out"] += _pair_capacitance(blocks)
    p["i_min_load"] = whole["i_min_load"]
    return _settled(p, whole, 1.0, whole["i_min_load"])


def model_card(name, parameters, second=None):
    """One card for both channels. Channel 2's parameters take the suffix _2."""
    merged = parameters | {f"{key}_2": value for key, value in (second or {}).items()}
    fields = " ".join(f"{key}={value:.6g}" for key, value in sorted(merged.items()))
    return f".model {name} armfast_ldo {fields}\n"
