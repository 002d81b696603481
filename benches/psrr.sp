* psrr: AC on VIN at the operating point
.param en0={vlogic} ten=1u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include select.inc
Vin vin 0 DC {vdd} AC 1
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 ldo_dual
Ibank bank_sup bank_in DC {iload}

* CHANNEL 2
* Off (EN2 low) at its minimum load. The load follows XDUT, so adding it does not
* reorder the core's mismatch draws.
.include fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xdut.xreg.xcore.gate) v(xdut.xreg.xcore.n1)
ac dec 20 100 100meg
wrdata psrr.dat v(vout) v(vin) v(xdut.xreg.xcore.gate) v(xdut.xreg.xcore.n1)
.endc
.end
