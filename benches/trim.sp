* trim: the whole circuit with its logic, reset, a write four codes up, then eight codes down
.param en0={vlogic} ten=1u
.param iload=0.5m
.include ../netlist/armfast_ldo.sp
.include fixture.inc
Vin vin 0 {vdd}
XDUT vin 0 vout vref en vddl rstn clk trim0 trim1 trim2 trim3 0 vout2 armfast_ldo
Ibank bank_sup bank_in DC {iload}

* TRIM LOGIC DRIVES
* CLK rises at 0.5 us and every 1 us after; reset ends at 1.2 us. TRIM asks for +4
* (code 12) at 2.2 us and for -4 (code 4) at 11.2 us, which moves only TRIM3.
Vddl vddl 0 {vlogic}
Vrstn rstn_src 0 PWL(0 0 1.2u 0 1.21u {vlogic})
Rrstn rstn_src rstn 1k
Vclk clk_src 0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
Vtrim_low trim_low 0 0
Rtrim0 trim_low trim0 1k
Rtrim1 trim_low trim1 1k
Vtrim2 trim2_src 0 PWL(0 0 2.2u 0 2.21u {vlogic})
Rtrim2 trim2_src trim2 1k
Vtrim3 trim3_src 0 PWL(0 0 11.2u 0 11.21u {vlogic})
Rtrim3 trim3_src trim3 1k

* The kit's standard cells at transistor level stop with 'timestep too small' at clock
* edges unless the Gear order is held at 2 and each time point may take more iterations.
* Their operating point at ss and -20 C converges only with 1 TOhm shunts on every node
* (1 pA/V, far below any current the benches read). At ss and -20 C the run stopped
* at the first TRIM edge with the default abstol and vntol, so both are ten times tighter.
* With the soft-start resistor on VREF it stopped again at ss and -20 C, at the clock edge
* at 4.5 us, and ran to the end with the truncation-error factor trtol at 3 instead of 7.
.options method=gear maxord=2 reltol=1e-4 abstol=1e-13 vntol=1e-7 itl4=100 chgtol=1e-16 trtol=3 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(clk) v(vddl) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
tran 5n 25u
wrdata trim.dat v(vout) v(clk) v(vddl) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
.endc
.end
