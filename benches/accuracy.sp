* accuracy: operating point at one VIN and load
.param en0={vlogic} ten=1u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include fixture2.inc
.include select.inc
Vin vin 0 {vdd}
* Channel 2 off (EN2 low) at its minimum load
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 ldo_dual
Ibank bank_sup bank_in DC {iload}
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
