* psrr: AC on VIN at the operating point
.param en0={vlogic} ten=1u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include fixture2.inc
.include select.inc
Vin vin 0 DC {vdd} AC 1
* Channel 2 off (EN2 low) at its minimum load
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 ldo_dual
Ibank bank_sup bank_in DC {iload}
Ibank2 bank_sup bank2_in DC 0.2m
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xdut.xreg.xcore.gate) v(xdut.xreg.xcore.n1)
ac dec 20 100 100meg
wrdata psrr.dat v(vout) v(vin) v(xdut.xreg.xcore.gate) v(xdut.xreg.xcore.n1)
.endc
.end
