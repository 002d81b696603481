* cross_enable: EN falls and rises while VOUT2 carries 2 mA, VIN through 1 Ohm
.param en0={vlogic} ten=1u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include fixture2.inc
.include select.inc
Vin vin_src 0 {vdd}
Rin vin_src vin 1
Ven2 en2 0 {vlogic}
XDUT vin 0 vout vref en1 sel0 sel1 sel2 sel3 en2 vout2 ldo_dual
Ibank bank_sup bank_in DC 0.5m
Ibank2 bank_sup bank2_in DC 2m

* EN DRIVE
* The fixture's EN stays high and unused; EN falls at 1 us and rises again at 11 us.
Ven1 en1_src 0 PWL(0 {vlogic} 1u {vlogic} 1.01u 0 11u 0 11.01u {vlogic})
Ren1 en1_src en1 1k

* The step is capped at 25 ns, not at the print step, and trtol is 3 in place of 7, so
* Gear's error control still resolves the kicks at the enable edges.
.options method=gear reltol=1e-4 trtol=3
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vout2) v(vref_src) v(vref)
tran 5n 35u 0 25n
wrdata cross_enable.dat v(vout) v(vout2) v(vref_src) v(vref)
.endc
.end
