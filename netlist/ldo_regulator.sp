* First output with its trim: core, tapped divider, tap selector and output capacitor
.include ldo_divider.sp
.include ldo_trim_mux.sp
.include ldo_cout.sp

* VSENSE is tied to VOUT at the capacitor, so the Cc loop senses the output there.
* EN2 and the shared bias lines serve the second output.
.subckt ldo_regulator VIN VSS VOUT VREF EN SEL0 SEL1 SEL2 SEL3 EN2 VBN ENA2 ENB2
XCORE VIN VSS VOUT VOUT FB VREF EN EN2 VBN ENA2 ENB2 ldo_core
XDIV VOUT FB t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 VSS ldo_divider
XMUX VIN VSS SEL0 SEL1 SEL2 SEL3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 FB ldo_trim_mux
XCOUT VOUT VSS ldo_cout
.ends ldo_regulator
