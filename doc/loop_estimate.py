"""Small-signal estimate of the loop gain broken at VOUT, used to re-plan the compensation.

L(s) = gmp Hg / (s Cout + go) * (beta gm1 + s Cc Hc) / (s C_N1 + g_N1), with the gate
pole Hg = 1 / (1 + s r_ob C_gate) and the current-buffer pole Hc = gm_c / (gm_c + s (Cc + Cs)).
Run: python3 doc/loop_estimate.py
"""
import numpy as np


def phase_margin(gm1, cc, cn1, gmp, cout, rob, cgate, gmc, cs, beta=2 / 3, gn1=1e-8, go=2e-4):
    frequency = np.logspace(3, 10, 20000)
    s = 2j * np.pi * frequency
    gate = 1 / (1 + s * rob * cgate)
    buffer = gmc / (gmc + s * (cc + cs))
    loop = gmp * gate / (s * cout + go) * (beta * gm1 + s * cc * buffer) / (s * cn1 + gn1)
    crossing = np.nonzero(np.abs(loop) < 1)[0][0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return frequency[crossing], 180 + phase[crossing]


# PLANNED AND RE-PLANNED VALUES
# gmp and the buffer current at 0.5 and 5 mA; r_ob = 1 / (gm/ID I_N2)
CASES = {
    "plan": dict(gm1=70e-6, cc=1e-12, cn1=0.4e-12, gmc=0.28e-3, cs=0.08e-12, static=90e-6),
    "re-plan": dict(gm1=25e-6, cc=0.4e-12, cn1=0.5e-12, gmc=0.45e-3, cs=0.1e-12, static=90e-6),
}
LOADS = ((0.5e-3, 10e-3, 5e-6), (5e-3, 35e-3, 50e-6))

if __name__ == "__main__":
    for name, values in CASES.items():
        for load, gmp, sense in LOADS:
            rob = 1 / (15 * (values["static"] + sense) + 7 * sense)
            crossover, margin = phase_margin(values["gm1"], values["cc"], values["cn1"], gmp,
                                             100e-12, rob, 2.5e-12, values["gmc"], values["cs"])
            print(f"{name:8s} {load * 1e3:3.1f} mA: crossover {crossover / 1e6:5.1f} MHz, "
                  f"phase margin {margin:5.1f} deg")
