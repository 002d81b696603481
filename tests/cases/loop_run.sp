Loop of G, R and C elements probed by the Tian snippet
* Run with ngspice -b loop_run.sp in this folder; it writes loop_run1.txt and loop_run2.txt.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
G1 0 n1 fb 0 1m
R1 n1 0 100k
C1 n1 0 1n
G2 x 0 n1 0 2m
R2 x 0 20k
C2 x 0 1p
Rf1 y fb 50k
Rf2 fb 0 50k
Cin fb 0 0.5p
Vprobe x y DC 0 AC {vinj}
Iprobe 0 x DC 0 AC {iinj}
.param vinj=1 iinj=0
.control
set wr_singlescale
set wr_vecnames
ac dec 10 100 1g
wrdata loop_run1.txt v(x) i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 10 100 1g
wrdata loop_run2.txt v(x) i(vprobe)
.endc
.end
