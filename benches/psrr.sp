* psrr: AC on VIN at the operating point
.param en0={vlogic} ten=1u
.include ../netlist/ldo_regulator.sp
.include fixture.inc
.include select.inc
Vin vin 0 DC {vdd} AC 1
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vbn ena2 enb2 ldo_regulator
Ibank bank_sup bank_in DC {iload}
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xdut.xcore.gate) v(xdut.xcore.n1)
ac dec 20 100 100meg
wrdata psrr.dat v(vout) v(vin) v(xdut.xcore.gate) v(xdut.xcore.n1)
.endc
.end
