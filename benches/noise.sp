* noise: output noise at 5 mA, 10 Hz to 1 MHz
.param en0={vlogic} ten=1u iload=5m
.include ../netlist/armfast_ldo.sp
.include fixture.inc
Vin vin 0 {vdd}
XDUT vin 0 vout vref en armfast_ldo
Ibank bank_sup bank_in DC {iload}
.control
alter Vref acmag=1
noise v(vout) Vref dec 20 10 1meg
setplot noise2
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
