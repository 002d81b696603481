RC transient for the wrdata reader
* Run with ngspice -b rc_tran.sp in this folder; it writes rc_tran.txt.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
Vx in 0 PULSE(0 1 1u 10n 10n 5u 20u)
R1 in a 1k
C1 a 0 1n
R2 a b 1k
C2 b 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 0.5u 8u
wrdata rc_tran.txt v(a) v(b) i(vx)
.endc
.end
