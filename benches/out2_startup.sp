* out2_startup: EN2 rises and falls while VOUT carries 5 mA, VIN through 1 Ohm
.param en0={vlogic} ten=1u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include fixture2.inc
.include select.inc
Vin vin_src 0 {vdd}
* The supply's 1 Ohm enters over the first 0.3 us: V(vin) = V(vin_src) - 1 Ohm x I x min(t / 0.3 us, 1).
* So the operating point is taken with VIN fed directly, as in the accuracy bench, and the
* step of about 5.5 mV it makes on VIN has 0.7 us to settle before the supply current is read
* (from 0.5 us) and before EN2 rises. With a resistor in the operating point, 3 of 30 mismatch
* runs in one spec check fell back to a transient one despite the nodesets below, and written
* as a current-controlled source the 1 Ohm still stopped both nominal runs at ff_hot. That case
* stays open as the row op_resistive_supply.
Vsns vin_src vmid 0
Bdrop vmid vin V=i(Vsns)*min(time/0.3u, 1)
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 en2 vout2 ldo_dual
Ibank bank_sup bank_in DC 5m
Ibank2 bank_sup bank2_in DC {iload2}

* EN2 DRIVE
* The run starts from the operating point with EN2 low, rises at 1 us and falls at 25 us.
Ven2 en2_src 0 PWL(0 0 1u 0 1.01u {vlogic} 25u {vlogic} 25.01u 0)
Ren2 en2_src en2 1k

* The step is capped at 25 ns, not at the print step, and trtol is 3 in place of 7, so
* Gear's error control still resolves the kicks at the enable edges.
.options method=gear reltol=1e-4 trtol=3

* The nodesets start the EN2 receiver's stack at VIN, where it settles while EN2 is low, and
* VOUT at its regulated value; they hold nothing. Without VOUT's, 4 of 30 mismatch runs in one
* spec check fell back to a transient operating point.
.nodeset v(xdut.xreg.xcore.xbias_ry1)={vdd} v(xdut.xreg.xcore.xbias_ry2)={vdd} v(xdut.xreg.xcore.xbias_ry3)={vdd} v(xdut.xreg.xcore.xbias_ry4)={vdd} v(xdut.xreg.xcore.xbias_ry5)={vdd} v(xdut.xreg.xcore.xbias_ry6)={vdd} v(xdut.xreg.xcore.xbias_ry7)={vdd} v(xdut.xreg.xcore.xbias_enx2)={vdd} v(vout)=1.8
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vout2) v(vref_src) v(vref) i(Vin) i(Vbank2m)
tran 5n 30u 0 25n
wrdata out2_startup.dat v(vout) v(vout2) v(vref_src) v(vref) i(Vin) i(Vbank2m)
.endc
.end
