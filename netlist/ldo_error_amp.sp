* PMOS-input folded cascode with current-buffer compensation into SB
.subckt ldo_error_amp VIN VSS VBN VBPL ENA ENB VREF FB VSENSE N1 cc_side=16.3u cn1_side=10u

* BIAS LEG
* The channel's own copy of VBP, fed from the shared VBN and switched by ENA, so a
* disabled channel draws nothing while the bias runs for the other one.
XMLD VBPL VBPL VIN VIN sg13_hv_pmos w=12u l=2u ng=2         ; as the unit XMP1, so every ratio below is unchanged
XMLN VBPL VBN leg VSS sg13_hv_nmos w=4u l=2u ng=1           ; as the unit XMN1, 5 uA
XMLS leg ENA VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1          ; switch under the unit, where it has the full VIN of drive
XMLH VBPL ENA VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1         ; holds VBPL at VIN while ENA is low
XMHL leg ENA VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1          ; holds the leg at VIN while ENA is low, where XMLN carries nothing

* LOCAL BIAS
* Half-unit mirrors of VBPL feed the sink diode and both cascode bias diodes.
XMB1 vbne VBPL VIN VIN sg13_hv_pmos w=6u l=2u ng=1          ; 2.5 uA, half of the unit PMOS
XMNB vbne vbne VSS VSS sg13_hv_nmos w=4u l=6u ng=1          ; sink replica, 0.625 uA/um like the sinks
XMB2 vbnc VBPL VIN VIN sg13_hv_pmos w=6u l=2u ng=1          ; 2.5 uA
XMNC vbnc vbnc VSS VSS sg13_hv_nmos w=0.6u l=3u ng=1        ; VGS near 1.1 V puts the sinks 0.35 V above VSS
XMB3 vbpc vbne VSS VSS sg13_hv_nmos w=4u l=6u ng=1          ; 2.5 uA
XMPC VIN vbpc vbpc VIN sg13_hv_pmos w=1u l=3u ng=1          ; VSG near 1.3 V keeps the top sources 0.45 V in saturation

* The three diodes carry no current while disabled, so their nodes are held at the rails
* then: with a diode alone each was set by picoamperes of leakage, and the operating point
* without shunts failed at ss_cold. The holds are off while the channel runs.
XMZE vbne ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1         ; holds vbne at VSS while ENB is high
XMZC vbnc ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1         ; holds vbnc at VSS while ENB is high
XMHC vbpc ENA VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1         ; holds vbpc at VIN while ENA is low

* START-UP SEQUENCE
* A bias current charges 1 pF, so ready rises about 2 us after the bias flows.
* Until then N1 is held at VIN (pass off), because the folding sinks come up
* before the large mirror and would otherwise drag N1 and the gate down.
XMRC rdy VBPL VIN VIN sg13_hv_pmos w=2u l=2u ng=1           ; one sixth of the unit, about 0.8 uA
XCRC rdy VSS cap_cmim w=26u l=26u                             ; 1 pF
XMRD rdy ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1          ; cleared while disabled
XMI1P rdyb rdy VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1        ; minimum inverters, they drive only gates
XMI1N rdyb rdy VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI2P rdya rdyb VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMI2N rdya rdyb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMHOLD N1 rdya VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1        ; overrides the amplifier's few uA into N1

* The tail and the mirror gates are held at VIN only while disabled, so no node
* is left to leakage then. They are free during the ready delay, so the mirror is
* already conducting when N1 is released and cannot lag the sinks.
XMHT tail ENA VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMHA a ENA VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1

* With a and vbpc at VIN both mirror devices and both cascodes are off, so pa and pb are
* held too.
XMHPA pa ENA VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMHPB pb ENA VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1

* XMHC turns both cascodes off as soon as ENA falls a threshold below VIN, while the sinks
* still pull N1 down through XMCB until XMHOLD takes over by way of ENB and the cleared ready
* delay. N1 is held from the same edge instead, so the pass gate is never pulled down at turn-off.
XMHN1 N1 ENA VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1          ; as XMHOLD, it overrides the sinks' 20 uA while ENA falls

* SOFT START
* VREF reaches the pair through a 1.6 us RC that is held at 0 V until ready, so
* the output follows a ramp instead of slewing at I_tail / Cc and overshooting.
* The switch sits at the capacitor's end, so the resistor and its stray capacitance
* stay at VREF while the switch is open, and at ready VREF gives at most VREF / R,
* under 1 uA. rhigh is 35% low at ff_hot, so 2.0 MOhm at tt keeps 1.33 MOhm there
* (0.9 uA), and 0.78 pF holds the time constant at 1.6 us.
XRSS VREF vrefr VSS rhigh w=0.5u l=20.3u b=29                 ; 2.0 MOhm, in 30 stripes of 20.3 um
XMSW vrefr rdya vrefs VSS sg13_hv_nmos w=2u l=0.5u ng=1     ; open until ready, so the discharge never loads VREF
XCSS vrefs VSS cap_cmim w=22.8u l=22.8u                       ; 0.78 pF
XMDS vrefs rdyb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1       ; discharges the ramp until ready

* INPUT PAIR
* FB drives side A, so N1 rises with FB and the follower keeps the loop negative.
XMT tail VBPL VIN VIN sg13_hv_pmos w=6u l=2u ng=1           ; 2.5 uA tail, VDSAT 0.2 V leaves the pair room at VIN 2.5 V
XM1 sa FB tail tail sg13_hv_pmos w=24u l=1u ng=4            ; weak inversion, gm/ID 19 (tt tables), gm1 about 24 uS; 96 um2 for offset
XM2 sb vrefs tail tail sg13_hv_pmos w=24u l=1u ng=4

* FOLDING SINKS
* Long and wide with high overdrive, because their current mismatch divided by gm1 is the main offset term.
XMSA sa vbne VSS VSS sg13_hv_nmos w=32u l=6u ng=4           ; 20 uA, gm/ID 6.6, VDSAT 0.25 V, 192 um2
XMSB sb vbne VSS VSS sg13_hv_nmos w=32u l=6u ng=4

* NMOS CASCODES
* Weak inversion for gm_c near 0.4 mS: gm_c / Cc sits above the loop crossover at 5 mA.
XMCA a vbnc sa VSS sg13_hv_nmos w=40u l=0.5u ng=4           ; 18.75 uA, gm/ID 19.6, VDSAT 0.12 V
XMCB N1 vbnc sb VSS sg13_hv_nmos w=40u l=0.5u ng=4

* WIDE-SWING PMOS MIRROR
* 160 um2 each trades offset against the mirror pole near 10 MHz, which only the side A half of gm1 sees.
XMPA pa a VIN VIN sg13_hv_pmos w=40u l=4u ng=4              ; 18.75 uA, gm/ID 5.2, VDSAT 0.26 V
XMPB pb a VIN VIN sg13_hv_pmos w=40u l=4u ng=4
XMQA a vbpc pa VIN sg13_hv_pmos w=20u l=0.5u ng=2           ; cascodes, gm/ID 9.9, fT 0.85 GHz
XMQB N1 vbpc pb VIN sg13_hv_pmos w=20u l=0.5u ng=2

* COMPENSATION
* Cc from VSENSE into the low-impedance source of cascode B; C_N1 to VIN lets the gate follow VIN at high frequency.
XCC VSENSE sb cap_cmim w={cc_side} l={cc_side}                ; Cc 0.4 pF at 16.3 um, w_u = 2/3 gm1 / Cc near 6 MHz
XCN1 VIN N1 cap_cmim w={cn1_side} l={cn1_side}                ; 0.16 pF at 10 um, balanced on the extracted core between ff_hot 0.5 mA and ss_cold 5 mA

.ends ldo_error_amp
