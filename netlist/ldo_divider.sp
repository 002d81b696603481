* rppd feedback divider, 16-tap string, 2/3 at code 8, with its feedforward capacitor
.subckt ldo_divider VOUT FB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS

* FEEDFORWARD CAPACITOR
* The divider's 80 kOhm and the tap selector, with the capacitance at FB, lag the FB path near
* 3 MHz, where the loop's phase at 0.5 mA fell below -180 deg with its gain still near 25 dB.
* Cff from VOUT to FB cancels that pole and leads the FB path.
XCFF VOUT FB cap_cmim w=13u l=13u ; 0.25 pF, zero near 5 MHz with the 120 kOhm above FB

* The bottom resistor is two top units and eight segment units, so R_below(8) is
* exactly twice R_above(8) whatever the sheet, end and contact terms of the kit do.

* TOP RESISTOR
XRT VOUT T0 VSS rppd w=1u l=429.4u b=0 ; 110.4 kOhm at 257 Ohm/um plus 70 Ohm ends, so R_above(8) is 120 kOhm

* STRING
XRS00 T0 T1 VSS rppd w=1u l=4.4u b=0 ; 1.2 kOhm, one step of 0.5 % of VOUT
XRS01 T1 T2 VSS rppd w=1u l=4.4u b=0
XRS02 T2 T3 VSS rppd w=1u l=4.4u b=0
XRS03 T3 T4 VSS rppd w=1u l=4.4u b=0
XRS04 T4 T5 VSS rppd w=1u l=4.4u b=0
XRS05 T5 T6 VSS rppd w=1u l=4.4u b=0
XRS06 T6 T7 VSS rppd w=1u l=4.4u b=0
XRS07 T7 T8 VSS rppd w=1u l=4.4u b=0
XRS08 T8 T9 VSS rppd w=1u l=4.4u b=0
XRS09 T9 T10 VSS rppd w=1u l=4.4u b=0
XRS10 T10 T11 VSS rppd w=1u l=4.4u b=0
XRS11 T11 T12 VSS rppd w=1u l=4.4u b=0
XRS12 T12 T13 VSS rppd w=1u l=4.4u b=0
XRS13 T13 T14 VSS rppd w=1u l=4.4u b=0
XRS14 T14 T15 VSS rppd w=1u l=4.4u b=0
XRS15 T15 b1 VSS rppd w=1u l=4.4u b=0

* BOTTOM RESISTOR
XRBS1 b1 b2 VSS rppd w=1u l=4.4u b=0 ; segment unit
XRBS2 b2 b3 VSS rppd w=1u l=4.4u b=0
XRBS3 b3 b4 VSS rppd w=1u l=4.4u b=0
XRBS4 b4 b5 VSS rppd w=1u l=4.4u b=0
XRBS5 b5 b6 VSS rppd w=1u l=4.4u b=0
XRBS6 b6 b7 VSS rppd w=1u l=4.4u b=0
XRBS7 b7 b8 VSS rppd w=1u l=4.4u b=0
XRBS8 b8 b9 VSS rppd w=1u l=4.4u b=0
XRB1 b9 b10 VSS rppd w=1u l=429.4u b=0 ; top unit
XRB2 b10 VSS VSS rppd w=1u l=429.4u b=0 ; top unit

* DUMMIES
* The three long units are interdigitated with a dummy at each end, and the 24
* segment units sit in a row of their own with a dummy at each end.
XRD1 VSS VSS VSS rppd w=1u l=429.4u b=0
XRD2 VSS VSS VSS rppd w=1u l=429.4u b=0
XRD3 VSS VSS VSS rppd w=1u l=4.4u b=0
XRD4 VSS VSS VSS rppd w=1u l=4.4u b=0
.ends ldo_divider
