* startup: VIN ramps up, then EN rises
.param en0=0 ten=15u
.include ../netlist/ldo_regulator.sp
.include fixture.inc
.include select.inc
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vbn ena2 enb2 ldo_regulator
Ibank bank_sup bank_in DC {iload}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 5n 60u uic
wrdata startup.dat v(vout)
.endc
.end
