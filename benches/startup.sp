* startup: VIN ramps up, then EN rises
.param en0=0 ten=15u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include select.inc

* Power-up first, so the disabled state comes from a transient: with both enables low the
* operating point still falls back to a transient one at a few mismatch samples.
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
Ren2 en2 0 1k
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 en2 vout2 ldo_dual
Ibank bank_sup bank_in DC {iload}

* CHANNEL 2
* Off (EN2 low) at its minimum load. The load follows XDUT, so adding it does not
* reorder the core's mismatch draws.
.include fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m

* The step stays at the 5 ns print step. With a larger cap (10, 12, 15, 20 or 25 ns), with trtol
* at 3 or with abstol at 1e-11, the power-up ramp stopped with 'timestep too small' at node vref
* near 4.2 us in some runs at ss_cold, where VIN passes 0.8 V and the trim selector's receivers
* and inverters start to switch (design note "CI time").
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vout)

* The output is settled to a few uV 30 us after EN, so the final value is read from 45 to 50 us.
tran 5n 50u uic
wrdata startup.dat v(vout)
.endc
.end
