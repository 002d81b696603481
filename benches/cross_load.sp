* cross_load: a full load step on each output in turn, VIN through 1 Ohm
.param en0={vlogic} ten=1u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include fixture2.inc
.include select.inc
Vin vin_src 0 {vdd}
Rin vin_src vin 1
Ven2 en2 0 {vlogic}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 en2 vout2 ldo_dual

* LOAD STEPS
* VOUT steps 0.5 to 5 mA at 1 us and back at 6.1 us, then VOUT2 0.2 to 2 mA at 11 us
* and back at 16.1 us, each edge 100 ns.
Ibank bank_sup bank_in PWL(0 0.5m 1u 0.5m 1.1u 5m 6.1u 5m 6.2u 0.5m)
Ibank2 bank_sup bank2_in PWL(0 0.2m 11u 0.2m 11.1u 2m 16.1u 2m 16.2u 0.2m)

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vout2) v(xdut.xch2.n1)
tran 1n 21u
wrdata cross_load.dat v(vout) v(vout2) v(xdut.xch2.n1)
.endc
.end
