* quiescent: supply current less the load, settled at 0.5 mA
.param en0={vlogic} ten=1u
.include ../netlist/armfast_ldo.sp
.include fixture.inc
.include logic.inc
Vin vin 0 {vdd}
XDUT vin 0 vout vref en vddl rstn clk trim0 trim1 trim2 trim3 0 vout2 armfast_ldo
Ibank bank_sup bank_in DC {iload}
* The logic's standard cells converge at ss and -20 C only with 1 TOhm shunts on every
* node, which draw picoamperes against the 160 uA read here.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(vout) i(Vin) i(Vbankm)
* Nothing moves while the current settles, so the step may grow to 100 ns.
tran 10n 10u 0 100n
wrdata quiescent.dat v(vout) i(Vin) i(Vbankm)
.endc
.end
