* 100 pF output capacitor, cap_cmim array
.subckt ldo_cout VOUT VSS

* UNITS
* 16 units of 64.5 um square, 6.25 pF each at 1.5 fF/um2 plus the edge term.
XC01 VOUT VSS cap_cmim w=64.5u l=64.5u
XC02 VOUT VSS cap_cmim w=64.5u l=64.5u
XC03 VOUT VSS cap_cmim w=64.5u l=64.5u
XC04 VOUT VSS cap_cmim w=64.5u l=64.5u
XC05 VOUT VSS cap_cmim w=64.5u l=64.5u
XC06 VOUT VSS cap_cmim w=64.5u l=64.5u
XC07 VOUT VSS cap_cmim w=64.5u l=64.5u
XC08 VOUT VSS cap_cmim w=64.5u l=64.5u
XC09 VOUT VSS cap_cmim w=64.5u l=64.5u
XC10 VOUT VSS cap_cmim w=64.5u l=64.5u
XC11 VOUT VSS cap_cmim w=64.5u l=64.5u
XC12 VOUT VSS cap_cmim w=64.5u l=64.5u
XC13 VOUT VSS cap_cmim w=64.5u l=64.5u
XC14 VOUT VSS cap_cmim w=64.5u l=64.5u
XC15 VOUT VSS cap_cmim w=64.5u l=64.5u
XC16 VOUT VSS cap_cmim w=64.5u l=64.5u
.ends ldo_cout
