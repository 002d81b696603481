* logic: trim logic through d_cosim on the Verilog-A regulator

* TRIM LOGIC
* Every edge takes 0.1 ns, so no input is near 0.6 V at a CLK edge.
Vclk clk 0 PULSE(0 1.2 0.5u 0.1n 0.1n 0.4999u 1u)
Vrstn rstn 0 PWL(0 0 2.2u 0 2.2001u 1.2 135u 1.2 135.0001u 0 136.2u 0 136.2001u 1.2)

* TRIM WORDS
* 0000 from reset, 0011 at 10 us, 1011 at 20 us, 1000 at 34 us, 0111 at 44 us, 1000 at 66 us,
* 0000 at 88 us, 1101 across the edge at 104.5 us, 0001 across the edge at 116.5 us, 1000 at 128 us.
* Across an edge, bits change 2 ns before and 2 ns after it, so the first flop catches 0101 and then 1001.
Vtrim0 trim0 0 PWL(0 0 10u 0 10.0001u 1.2 34u 1.2 34.0001u 0 44u 0 44.0001u 1.2 66u 1.2 66.0001u 0
+ 104.498u 0 104.4981u 1.2 128u 1.2 128.0001u 0)
Vtrim1 trim1 0 PWL(0 0 10u 0 10.0001u 1.2 34u 1.2 34.0001u 0 44u 0 44.0001u 1.2 66u 1.2 66.0001u 0)
Vtrim2 trim2 0 PWL(0 0 44u 0 44.0001u 1.2 66u 1.2 66.0001u 0 104.498u 0 104.4981u 1.2 116.498u 1.2
+ 116.4981u 0)
Vtrim3 trim3 0 PWL(0 0 20u 0 20.0001u 1.2 44u 1.2 44.0001u 0 66u 0 66.0001u 1.2 88u 1.2 88.0001u 0
+ 104.502u 0 104.5021u 1.2 116.502u 1.2 116.5021u 0 128u 0 128.0001u 1.2)

aadc [clk rstn trim3 trim2 trim1 trim0] [d_clk d_rstn d_trim3 d_trim2 d_trim1 d_trim0] receiver
.model receiver adc_bridge in_low=0.6 in_high=0.6
atrim [d_clk d_rstn d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_first3 d_first2 d_first1 d_first0 d_sel3 d_sel2 d_sel1 d_sel0] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["ldo_trim_pins.vvp"]
adac [d_first3 d_first2 d_first1 d_first0 d_sel3 d_sel2 d_sel1 d_sel0]
+ [first3 first2 first1 first0 drive3 drive2 drive1 drive0] driver
.model driver dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n

* SELECT LINES
Rsel0 drive0 sel0 1k
Rsel1 drive1 sel1 1k
Rsel2 drive2 sel2 1k
Rsel3 drive3 sel3 1k
Csel0 sel0 0 5f
Csel1 sel1 0 5f
Csel2 sel2 0 5f
Csel3 sel3 0 5f

* REGULATOR
Vin vin 0 2.8
Vref vref_source 0 1.2
Rref vref_source vref 10k
Ven en 0 1.2
Rload vout 0 1.8k
Ndut vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 regulator
.model regulator armfast_ldo

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
* The bridges' events lie closer than wrdata's default digits resolve, so more are written.
set numdgt=12
save v(clk) v(rstn) v(trim0) v(trim1) v(trim2) v(trim3) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(first0) v(first1) v(first2) v(first3) v(vout)
tran 1n 150u 0 20n
wrdata trim_walk.dat v(clk) v(rstn) v(trim0) v(trim1) v(trim2) v(trim3) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(first0) v(first1) v(first2) v(first3) v(vout)
.endc
.end
