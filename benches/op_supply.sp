* op_supply: operating point with EN high and EN2 low, VIN through 1 Ohm, both outputs at full load
.param en0={vlogic} ten=1
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include select.inc
Vin vin_src 0 {vdd}
Rin vin_src vin 1
Ren2 en2 0 1k
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 en2 vout2 ldo_dual
Ibank bank_sup bank_in DC 5m

* CHANNEL 2
.include fixture2.inc
Ibank2 bank_sup bank2_in DC 2m

.control
op
let vout_v = v(vout)
let vout2_v = v(vout2)
echo "vout_v = $&vout_v"
echo "vout2_v = $&vout2_v"
.endc
.end
