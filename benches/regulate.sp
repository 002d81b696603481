* regulate: power-up, enable, start-up, load 0.5 to 5 to 0.5 mA
.param en0=0 ten=15u
.include ../netlist/ldo_regulator.sp
.include fixture.inc
.include select.inc
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vbn ena2 enb2 ldo_regulator
Ibank bank_sup bank_in PWL(0 0.5m 43u 0.5m 43.1u 5m 53u 5m 53.1u 0.5m)
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 2n 63u uic
wrdata regulate.dat v(vout)
.endc
.end
