* the same core extracted: fingers split and turned round, a layout-only dummy, parasitics
.subckt core VIN VSS VOUT
X0 xea_sa vb VSS VSS sg13_hv_nmos w=8u l=6u
X1 VSS vb xea_sa VSS sg13_hv_nmos w=8u l=6u
X2 n1 vb VSS VSS sg13_hv_nmos w=8u l=6u
X3 VSS vb n1 VSS sg13_hv_nmos w=8u l=6u
X4 n1 xea_sa VSS rppd w=1u l=20u b=0
X5 VIN n1 VOUT VIN sg13_hv_pmos w=10u l=0.45u
X6 VOUT n1 VIN VIN sg13_hv_pmos w=10u l=0.45u
X7 n1 n1 VIN VIN sg13_hv_pmos w=10u l=0.45u
X8 VIN n1 n1 VIN sg13_hv_pmos w=10u l=0.45u
X9 VIN VIN VIN VIN sg13_hv_pmos w=10u l=0.45u
X10 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u
C0 n1 VSS 1e-15
Rfloat0 net_1 0 1e15
.ends core
