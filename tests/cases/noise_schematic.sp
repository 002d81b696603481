* two-level core for the noise grouping tests
.subckt amp VIN VSS OUT BIAS
XMSA sa BIAS VSS VSS sg13_hv_nmos w=16u l=6u ng=2
XMSB OUT BIAS VSS VSS sg13_hv_nmos w=16u l=6u ng=2
XR1 sa OUT VSS rppd w=1u l=20u b=0
.ends amp
.subckt core VIN VSS VOUT
XEA VIN VSS n1 vb amp
XMP VOUT n1 VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
XMS1 n1 n1 VIN VIN sg13_hv_pmos w=10u l=0.45u ng=1
XMS2 n1 n1 VIN VIN sg13_hv_pmos w=10u l=0.45u ng=1
XMD VIN VIN VIN VIN sg13_hv_pmos w=10u l=0.45u ng=1
.ends core
