* out2_accuracy: operating point of VOUT2 at one VIN and load, VOUT at 0.5 mA
.param en0={vlogic} ten=1u
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include fixture2.inc
.include select.inc
Vin vin 0 {vdd}
Ven2 en2 0 {vlogic}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 en2 vout2 ldo_dual
Ibank bank_sup bank_in DC 0.5m
Ibank2 bank_sup bank2_in DC {iload2}
* The operating point starts from both outputs at their regulated values; the nodeset holds
* nothing. Without it, in the spec check of the extracted cells, ss_cold sample 5 at 0.2 mA and
* 3.0 V failed gmin and source stepping and the transient fall-back (1 of 132 runs).
.nodeset v(vout)=1.8 v(vout2)=1.2
.control
op
let vout2_v = v(vout2)
let v_n1_v = v(xdut.xch2.n1)
echo "vout2_v = $&vout2_v"
echo "v_n1_v = $&v_n1_v"
.endc
.end
