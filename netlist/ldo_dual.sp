* Both outputs: the first with its trim, and the second channel with its 50 pF
* ldo_core and ldo_channel2 are drawn leaf cells: the deck or the sign-off supplies them.
.include ldo_regulator.sp

* VSENSE2 is tied to VOUT2 at the capacitor.
.subckt ldo_dual VIN VSS VOUT VREF EN SEL0 SEL1 SEL2 SEL3 EN2 VOUT2
XREG VIN VSS VOUT VREF EN SEL0 SEL1 SEL2 SEL3 EN2 vbn ena2 enb2 ldo_regulator
XCH2 VIN VSS vbn ena2 enb2 VREF VOUT2 VOUT2 ldo_channel2
XCOUT2 VOUT2 VSS ldo_cout side=45.6u
.ends ldo_dual
