* op_states: operating point of both outputs with EN and EN2 each high or low
.param en=1 en2=0 iload=0.5m iload2=0.2m
.param en0={en*vlogic} ten=1
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include fixture2.inc
.include select.inc
Vin vin 0 {vdd}
Ven2 en2_src 0 {en2*vlogic}
Ren2 en2_src en2 1k
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 en2 vout2 ldo_dual
Ibank bank_sup bank_in DC {iload}
Ibank2 bank_sup bank2_in DC {iload2}
.control
op
let vout_v = v(vout)
let vout2_v = v(vout2)
echo "vout_v = $&vout_v"
echo "vout2_v = $&vout2_v"
.endc
.end
