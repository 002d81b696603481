* regulate: power-up, enable, start-up, load 0.5 to 5 to 0.5 mA
.param en0=0 ten=15u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include select.inc
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
Ren2 en2 0 1k
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 en2 vout2 ldo_dual
Ibank bank_sup bank_in PWL(0 0.5m 43u 0.5m 43.1u 5m 53u 5m 53.1u 0.5m)

* CHANNEL 2
* Off (EN2 low) at its minimum load. The load follows XDUT, so adding it does not
* reorder the core's mismatch draws.
.include fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m

* The step is capped at 25 ns, not at the print step. trtol stays at 7: at 3 the power-up
* ramp stopped at ss_cold with 'timestep too small' at node vref.
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 2n 63u 0 25n uic
wrdata regulate.dat v(vout)
.endc
.end
