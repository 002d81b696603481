* Trim select receivers and tap selector tree
.subckt ldo_trim_mux VIN VSS SEL0 SEL1 SEL2 SEL3 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 FB

* SELECT RECEIVERS
* Each line is received on VIN as EN is, so a line at 0 V, driven low or unpowered,
* reads low. Two inverters follow, so both sides of every selector switch on fast edges
* of opposite sense and their gate charges cancel at FB.
* The pull-up is one long device, not a stack: with a stack, whose inner nodes carry no
* current while the line is low, the operating point of the whole regulator failed to
* converge at tt and ss_cold behind the second inverter.
XMRP0 inv0 VSS VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1 ; about 1 to 2.2 uA while the line is high
XMRN0 inv0 SEL0 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; trip 0.66 to 0.84 V over the corners and VIN 2.5 to 3.0 V
XMAP0 buf0 inv0 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 ; drives the high side's gates
XMAN0 buf0 inv0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMCP0 low0 buf0 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 ; drives the low side's gates
XMCN0 low0 buf0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

XMRP1 inv1 VSS VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1
XMRN1 inv1 SEL1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMAP1 buf1 inv1 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMAN1 buf1 inv1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMCP1 low1 buf1 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMCN1 low1 buf1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

XMRP2 inv2 VSS VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1
XMRN2 inv2 SEL2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMAP2 buf2 inv2 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMAN2 buf2 inv2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMCP2 low2 buf2 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMCN2 low2 buf2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

XMRP3 inv3 VSS VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1
XMRN3 inv3 SEL3 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMAP3 buf3 inv3 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMAN3 buf3 inv3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMCP3 low3 buf3 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMCN3 low3 buf3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* SELECTOR TREE
* NMOS switches only: every tap sits near 1.2 V, where a PMOS with its well on VIN
* passes about 1/170 of the NMOS current at ss and -20 C and would only add capacitance.
* Widths taper by about 1/sqrt(count) toward the leaves: every tree node hangs on a tap
* through an on switch, so the junctions of all 30 switches load the string, while the
* path resistance sets only a small pole with the capacitance at FB.
*
* SEL = gray(code) xor 1100, and the leaf reached by select value v is wired to tap Tc:
*   code  gray  SEL3..0  v   tap
*    0    0000  1100    12   T0
*    1    0001  1101    13   T1
*    2    0011  1111    15   T2
*    3    0010  1110    14   T3
*    4    0110  1010    10   T4
*    5    0111  1011    11   T5
*    6    0101  1001     9   T6
*    7    0100  1000     8   T7
*    8    1100  0000     0   T8
*    9    1101  0001     1   T9
*   10    1111  0011     3   T10
*   11    1110  0010     2   T11
*   12    1010  0110     6   T12
*   13    1011  0111     7   T13
*   14    1001  0101     5   T14
*   15    1000  0100     4   T15

* Leaf level, SEL0
XSA0L T8 low0 a0 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v0, 16 leaf switches load the taps
XSA0H T9 buf0 a0 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v1
XSA1L T11 low0 a1 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v2
XSA1H T10 buf0 a1 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v3
XSA2L T15 low0 a2 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v4
XSA2H T14 buf0 a2 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v5
XSA3L T12 low0 a3 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v6
XSA3H T13 buf0 a3 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v7
XSA4L T7 low0 a4 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v8
XSA4H T6 buf0 a4 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v9
XSA5L T4 low0 a5 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v10
XSA5H T5 buf0 a5 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v11
XSA6L T0 low0 a6 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v12
XSA6H T1 buf0 a6 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v13
XSA7L T3 low0 a7 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v14
XSA7H T2 buf0 a7 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 ; v15

* Second level, SEL1
XSB0L a0 low1 b0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; 8 switches
XSB0H a1 buf1 b0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSB1L a2 low1 b1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSB1H a3 buf1 b1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSB2L a4 low1 b2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSB2H a5 buf1 b2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSB3L a6 low1 b3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSB3H a7 buf1 b3 VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Third level, SEL2
XSC0L b0 low2 c0 VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 ; 4 switches
XSC0H b1 buf2 c0 VSS sg13_hv_nmos w=1.4u l=0.45u ng=1
XSC1L b2 low2 c1 VSS sg13_hv_nmos w=1.4u l=0.45u ng=1
XSC1H b3 buf2 c1 VSS sg13_hv_nmos w=1.4u l=0.45u ng=1

* FB level, SEL3
XSD0L c0 low3 FB VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; 2 switches, tap to FB 18 to 24 kOhm at ss, -20 C, VIN 2.5 V
XSD0H c1 buf3 FB VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends ldo_trim_mux
