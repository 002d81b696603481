RC AC for the wrdata reader
* Run with ngspice -b rc_ac.sp in this folder; it writes rc_ac.txt.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
Vx in 0 DC 0 AC 1
R1 in a 1k
C1 a 0 1n
R2 a b 1k
C2 b 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 3 1k 100meg
wrdata rc_ac.txt v(a) v(b) i(vx)
.endc
.end
