* TRIM LOGIC, POWERED AND IN RESET
* VDDL comes from the chip's 1.2 V rail; RSTN is held low, so the code is 8.
* CLK is held low because in reset the registers ignore it and every edge costs time steps.
Vddl vddl 0 {vlogic}
Vrstn rstn_src 0 0
Rrstn rstn_src rstn 1k
Vclk clk_src 0 0
Rclk clk_src clk 1k
Vtrim trim_src 0 0
Rtrim0 trim_src trim0 1k
Rtrim1 trim_src trim1 1k
Rtrim2 trim_src trim2 1k
Rtrim3 trim_src trim3 1k
