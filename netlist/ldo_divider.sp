* rppd feedback divider, 2/3
.subckt ldo_divider VOUT FB VSS

* DIVIDER
* 1 um wide units of 120 kOhm (461 squares at 260 Ohm/sq), 5 uA at 1.8 V; one unit over two.
XRT VOUT FB VSS rppd w=1u l=461u b=0
XRB1 FB mid VSS rppd w=1u l=461u b=0
XRB2 mid VSS VSS rppd w=1u l=461u b=0

* DUMMIES
XRD1 VSS VSS VSS rppd w=1u l=461u b=0
XRD2 VSS VSS VSS rppd w=1u l=461u b=0
.ends ldo_divider
