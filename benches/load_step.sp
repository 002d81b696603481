* load_step: 0.5 to 5 mA in 100 ns, hold 5 us, back to 0.5 mA
.param en0={vlogic} ten=1u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include select.inc
Vin vin 0 {vdd}
Ren2 en2 0 1k
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 en2 vout2 ldo_dual
Ibank bank_sup bank_in PWL(0 0.5m 1u 0.5m 1.1u 5m 6.1u 5m 6.2u 0.5m)

* CHANNEL 2
* Off (EN2 low) at its minimum load. The load follows XDUT, so adding it does not
* reorder the core's mismatch draws.
.include fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xreg.xcore.n1)
tran 1n 11u
wrdata load_step.dat v(vout) v(xdut.xreg.xcore.n1)
.endc
.end
