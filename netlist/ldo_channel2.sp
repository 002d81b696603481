* Second output channel: the regulator's channel at unity feedback, sized for 0.2 to 2 mA into 50 pF
.include ldo_error_amp.sp
.include ldo_buffer.sp
.include ldo_pass.sp

.subckt ldo_channel2 VIN VSS VBN ENA ENB VREF VOUT2 VSENSE2

* AMPLIFIER
* VSENSE2 is both FB and the Cc node, tied to VOUT2 at the capacitor, so the feedback factor
* is 1 and the loop gain 1.5 times channel 1's. Cc and C_N1 rise together, which holds the
* crossover and moves the Cc zero below it at 0.2 mA.
XEA VIN VSS VBN vbpl ENA ENB VREF VSENSE2 VSENSE2 n1 ldo_error_amp cc_side=22u cn1_side=12u

* BUFFER
* Five unit pull-ups, 25 uA at tt: the sense fingers add I_load / 24, so r_ob is about 2 kOhm at 0.2 mA.
XBUF VIN VSS vbpl ENA n1 gate ldo_buffer up_w=60u up_ng=10

* PASS ARRAY
* 24 unit fingers carry 2 mA at ss, -20 C, VIN 2.5 V with N1 at 0.52 V. Half-width sense fingers give 1:24.
XPASS VIN gate VOUT2 gate ldo_pass pass_w=240u pass_ng=24 sense_w=5u

* VBN DECOUPLING
* VBN runs beside channel 1's enable lines in the core, which moved it by about 50 mV when
* EN toggled, and VOUT2 by 40 mV with it. 4 pF holds either output within about 6 mV.
XCVBN VBN VSS cap_cmim w=52u l=52u

* MINIMUM LOAD
* With no divider nothing else draws from VOUT2, and the pass leakage would take an unloaded
* output toward VIN. A half-unit mirror of VBN sinks 2.5 uA, and nothing while VOUT2 is at 0 V.
XMBL VOUT2 VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* OUTPUT WHILE DISABLED
* With both enables low VBN is at VSS and XMBL is off, and the pass leakage took an unloaded
* VOUT2 to VIN at ff_hot. XMOFF holds it at VSS while ENB is high, and is off while the channel runs.
XMOFF VOUT2 ENB VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1       ; sinks the pass array's 3 nA of leakage at ff_hot

.ends ldo_channel2
