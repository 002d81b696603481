* loop: Tian's probe at the VOUT force pin
.param en0={vlogic} ten=1u
.include ../netlist/ldo_divider.sp
.include ../netlist/ldo_trim_mux.sp
.include ../netlist/ldo_cout.sp
.include fixture.inc
.include select.inc
Vin vin 0 {vdd}
Ibank bank_sup bank_in DC {iload}

* BROKEN LOOP
* The bench composes ldo_dual's instances itself, because the probe breaks the loop
* inside it: the probe sits between the pass drain and everything it drives, so both
* the divider loop and the Cc loop pass through it.
XCORE vin 0 vforce vout fb vref en 0 vbn ena2 enb2 ldo_core
Vprobe vforce vout DC 0 AC 0
Iprobe 0 vforce DC 0 AC 0
XDIV vout fb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ldo_divider
XMUX vin 0 sel0 sel1 sel2 sel3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fb ldo_trim_mux
XCOUT vout 0 ldo_cout

* CHANNEL 2
* Off (EN2 low) on the shared bias lines, with its 50 pF and its minimum load, which
* follow the core so that they do not reorder its mismatch draws.
XCH2 vin 0 vbn ena2 enb2 vref vout2 vout2 ldo_channel2
XCOUT2 vout2 0 ldo_cout side=45.6u
.include fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m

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
