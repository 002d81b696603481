* accuracy: operating point at one VIN and load
.param en0={vlogic} ten=1u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include select.inc
Vin vin 0 {vdd}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 ldo_dual
Ibank bank_sup bank_in DC {iload}

* CHANNEL 2
* Off (EN2 low) at its minimum load. The load follows XDUT, so adding it does not
* reorder the core's mismatch draws.
.include fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m
.control
op
let vout_v = v(vout)
let v_n1_v = v(xdut.xreg.xcore.n1)
let v_gate_v = v(xdut.xreg.xcore.gate)
echo "vout_v = $&vout_v"
echo "v_n1_v = $&v_n1_v"
echo "v_gate_v = $&v_gate_v"
.endc
.end
