// Reset test of the trim logic with its inputs at 0, 1, X and Z.
`timescale 1ns / 1ps

module reset_test;

    localparam int MODES = 4;
    localparam int PERIOD = 1000;
    localparam int CYCLES_IN_RESET = 3;
    localparam int CYCLES_AFTER = 24;

    logic [MODES-1:0] clk;
    logic rstn;
    logic [3:0] trim [MODES];
    logic [3:0] sel [MODES];
    logic [3:0] level [MODES];
    string name [MODES];
    int checks, unknown;

    // ONE INSTANCE FOR EACH INPUT LEVEL
    // Each instance starts from power-up, so every register is unknown until reset.
    for (genvar m = 0; m < MODES; m++) begin : mode
        ldo_trim dut (.clk(clk[m]), .rstn(rstn), .trim(trim[m]), .sel(sel[m]));
    end

    task automatic check(input string phase);
        for (int m = 0; m < MODES; m++) begin
            checks++;
            for (int b = 0; b < 4; b++) begin
                if (sel[m][b] !== 1'b0 && sel[m][b] !== 1'b1) begin
                    unknown++;
                    $display("reset_test: sel[%0d] is %b %s with inputs at %s", b, sel[m][b], phase, name[m]);
                end
            end
        end
    endtask

    task automatic drive_clocks(input logic value);
        clk = {MODES{value}};
    endtask

    initial begin
        level[0] = 4'b0000; name[0] = "0";
        level[1] = 4'b1111; name[1] = "1";
        level[2] = 4'bxxxx; name[2] = "X";
        level[3] = 4'bzzzz; name[3] = "Z";
        checks = 0;
        unknown = 0;

        // INPUTS AT THEIR LEVEL, RESET NOT YET DRIVEN
        rstn = 1'bx;
        for (int m = 0; m < MODES; m++) begin
            trim[m] = level[m];
            clk[m] = level[m][0];
        end
        #(PERIOD);

        // RESET WITH THE CLOCK HELD AT THE INPUT LEVEL
        rstn = 1'b0;
        #(PERIOD / 4);
        check("in reset");

        // RESET WITH THE CLOCK RUNNING
        for (int cycle = 0; cycle < CYCLES_IN_RESET; cycle++) begin
            drive_clocks(1'b0);
            #(PERIOD / 2);
            drive_clocks(1'b1);
            #(PERIOD / 4);
            check("in reset");
            #(PERIOD / 4);
        end

        // RELEASE BETWEEN CLOCK EDGES
        drive_clocks(1'b0);
        #(PERIOD / 4);
        rstn = 1'b1;
        #(PERIOD / 4);
        check("after release");
        for (int cycle = 0; cycle < CYCLES_AFTER; cycle++) begin
            drive_clocks(1'b1);
            #(PERIOD / 4);
            check("after reset");
            #(PERIOD / 4);
            drive_clocks(1'b0);
            #(PERIOD / 2);
        end

        $display("unknown_outputs = %0d", unknown);
        $display("reset_checks = %0d", checks);
        $finish;
    end

endmodule
