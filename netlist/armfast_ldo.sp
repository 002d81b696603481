* armfast-ldo top level
.include ldo_divider.sp
.include ldo_cout.sp

* VSENSE is tied to VOUT at the capacitor, so the Cc loop senses the output there.
.subckt armfast_ldo VIN VSS VOUT VREF EN
XCORE VIN VSS VOUT VOUT FB VREF EN ldo_core
XDIV VOUT FB VSS ldo_divider
XCOUT VOUT VSS ldo_cout
.ends armfast_ldo
