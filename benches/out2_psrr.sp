* out2_psrr: AC on VIN at the operating point, VOUT at 0.5 mA
.param en0={vlogic} ten=1u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include fixture2.inc
.include select.inc
Vin vin 0 DC {vdd} AC 1
Ven2 en2 0 {vlogic}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 en2 vout2 ldo_dual
Ibank bank_sup bank_in DC 0.5m
Ibank2 bank_sup bank2_in DC {iload2}
.control
set wr_singlescale
set wr_vecnames
save v(vout2) v(vin)
ac dec 20 100 100meg
wrdata psrr.dat v(vout2) v(vin)
.endc
.end
