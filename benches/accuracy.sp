* accuracy: operating point at one VIN and load
.param en0={vlogic} ten=1u
.include ../netlist/ldo_regulator.sp
.include fixture.inc
.include select.inc
Vin vin 0 {vdd}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vbn ena2 enb2 ldo_regulator
Ibank bank_sup bank_in DC {iload}
.control
op
let vout_v = v(vout)
let v_n1_v = v(xdut.xcore.n1)
let v_gate_v = v(xdut.xcore.gate)
echo "vout_v = $&vout_v"
echo "v_n1_v = $&v_n1_v"
echo "v_gate_v = $&v_gate_v"
.endc
.end
