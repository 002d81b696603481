# Fitting the Verilog-A model to the load step

The model (model/armfast_ldo.va) must give the load-step undershoot of the transistors within 20 % at every corner. Its parameters come from block runs at the same corner (benches/model.py). Three attempts were needed, each run as `signoff sim signoff/ldo.toml model --corner tt` on the extracted core, and the last also with `--schematic`.

| Attempt | What the model had | tt, extracted core | tt, schematic core |
|---|---|---|---|
| 1 | gm1 as a plain transconductance, the gate capacitance read at 1 MHz, a resistive divider | 51.6 mV against 67.1 mV, 23 % | not run |
| 2 | mirror and folding-node poles in gm1, and the gate as a fast capacitance plus a slow RC branch | 59.1 mV against 67.1 mV, 11.9 % | 52.9 mV against 68.3 mV, 22.5 % |
| 3 | the divider's own lag, lumped as a capacitance at FB | 71.4 mV against 67.1 mV, 6.4 % | 64.2 mV against 68.3 mV, 6.1 % |

## Attempt 1
The model settled at the right output and its transient ran, but its undershoot was 23 % low. A comparison of the closed-loop output impedance showed the cause: the transistors peak at 7.9 MHz with 170 Ohm at 0.5 mA, while the model peaked near 15 MHz with 117 Ohm, so the model's loop was too fast near 10 MHz. Two block responses that the model ignored explained part of it. The amplifier's transconductance at 10 MHz is 19.3 - j7.5 uS against 23.5 uS at DC, because side A's half of the pair current passes the PMOS mirror. The gate admittance of buffer and pass falls from 3.0 pF at 10 kHz to 1.4 pF above 10 MHz, with its real part rising by the amount a 1.6 pF branch behind about 64 kOhm would give.

## Attempt 2
The fix added a mirror pole and a common pole to gm1, fitted to its complex value at 10 MHz (15.7 and 90 MHz at tt, which also reproduce 1 and 100 MHz within a few per cent), and a gate network of a fast capacitance plus a slow RC branch, fitted to C(f) at 10 kHz, 1 MHz and 10 MHz. The extracted core then agreed within 12 %, but the schematic core missed by 22.5 %, so the agreement leaned on the extracted wire capacitance and the model still lacked a lag.

## Attempt 3
The divider had been modelled as two resistors, but its 461 um rppd units carry enough capacitance that its ratio at 10 MHz is 0.61 at -21 deg. That lag sits in the gm1 path right where the output impedance peaks. The fix lumps it as a capacitance at FB, fitted to the divider's phase at 10 MHz, plus the pair's own input capacitance. Both netlists then agree within 6.5 %, and the extracted core within 5.1 to 8.2 % at the three corners (`signoff sim signoff/ldo.toml model --corner tt,ss_cold,ff_hot`).

## Two traps
- With the gate capacitance written as c(I) times ddt(V), OpenVAF made an implicit equation, and Gear integration stalled at 58 ps. The gate charge is now written as the integral of that capacitance over VSG, which the power law of the pass device gives in closed form.
- Trapezoidal integration rang on the model at the falling load edge until the time step collapsed, so both load-step decks use Gear, as the transistor benches do.
