* Output capacitor, cap_cmim array: 100 pF at the default side, 50 pF at 45.6 um
.subckt ldo_cout VOUT VSS side=64.5u

* UNITS
* 16 units of 64.5 um square, 6.25 pF each at 1.5 fF/um2 plus the edge term; 45.6 um gives 3.13 pF.
XC01 VOUT VSS cap_cmim w={side} l={side}
XC02 VOUT VSS cap_cmim w={side} l={side}
XC03 VOUT VSS cap_cmim w={side} l={side}
XC04 VOUT VSS cap_cmim w={side} l={side}
XC05 VOUT VSS cap_cmim w={side} l={side}
XC06 VOUT VSS cap_cmim w={side} l={side}
XC07 VOUT VSS cap_cmim w={side} l={side}
XC08 VOUT VSS cap_cmim w={side} l={side}
XC09 VOUT VSS cap_cmim w={side} l={side}
XC10 VOUT VSS cap_cmim w={side} l={side}
XC11 VOUT VSS cap_cmim w={side} l={side}
XC12 VOUT VSS cap_cmim w={side} l={side}
XC13 VOUT VSS cap_cmim w={side} l={side}
XC14 VOUT VSS cap_cmim w={side} l={side}
XC15 VOUT VSS cap_cmim w={side} l={side}
XC16 VOUT VSS cap_cmim w={side} l={side}
.ends ldo_cout
