* out2_loop: Tian's probe at the VOUT2 force pin, VOUT at 0.5 mA
.param en0={vlogic} ten=1u
.include ../netlist/ldo_regulator.sp
.include fixture.inc
.include select.inc
Vin vin 0 {vdd}
Ven2 en2 0 {vlogic}
Ibank bank_sup bank_in DC 0.5m

* CHANNEL 1
XCORE vin 0 vout vout fb vref en en2 vbn ena2 enb2 ldo_core
XDIV vout fb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ldo_divider
XMUX vin 0 sel0 sel1 sel2 sel3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fb ldo_trim_mux
XCOUT vout 0 ldo_cout

* BROKEN LOOP
* The probe sits between the pass drain and everything it drives: the sense pin, the
* capacitor and the load.
XCH2 vin 0 vbn ena2 enb2 vref vforce vout2 ldo_channel2
Vprobe vforce vout2 DC 0 AC 0
Iprobe 0 vforce DC 0 AC 0
XCOUT2 vout2 0 ldo_cout side=45.6u
XMBANK2_IN bank2_in bank2_in 0 0 sg13_hv_nmos w=100u l=1u ng=10
XMBANK2_OUT vout2 bank2_in 0 0 sg13_hv_nmos w=100u l=1u ng=10
Ibank2 bank_sup bank2_in DC {iload2}

.control
set wr_singlescale
set wr_vecnames
save v(vforce) i(Vprobe)
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 20 10 3g
wrdata loop_v.dat v(vforce) i(Vprobe)
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 20 10 3g
wrdata loop_i.dat v(vforce) i(Vprobe)
.endc
.end
