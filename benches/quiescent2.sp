* quiescent2: supply current less the VOUT2 load, EN low and EN2 high, settled at 0.2 mA
* EN stays low for the whole run, so the first channel is present and disabled.
.param en0=0 ten=1
.include ../netlist/armfast_ldo.sp
.include fixture.inc
.include fixture2.inc
.include logic.inc
Vin vin 0 {vdd}
Ven2 en2 0 {vlogic}
XDUT vin 0 vout vref en vddl rstn clk trim0 trim1 trim2 trim3 en2 vout2 armfast_ldo
Ibank bank_sup bank_in DC 0
Ibank2 bank_sup bank2_in DC {iload2}
.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(vout2) i(Vin) i(Vbank2m)
* Nothing moves while the current settles, so the step may grow to 100 ns.
tran 10n 10u 0 100n
wrdata quiescent2.dat v(vout2) i(Vin) i(Vbank2m)
.endc
.end
