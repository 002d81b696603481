// Trim code of the regulator, stepped one code a clock toward a synchronised request.
`timescale 1ns / 1ps

module ldo_trim (
    input  logic       clk,
    input  logic       rstn,
    input  logic [3:0] trim,    // two's complement, -8 to +7 codes about code 8
    output logic [3:0] sel      // gray(code) ^ 4'b1100, all low at code 8
);

    localparam logic [3:0] SEL_MASK = 4'b1100;
    localparam logic [3:0] SIGN_FLIP = 4'b1000;

    logic [3:0] sync_first, sync_second, sample, request;
    logic [3:0] code, target, next_code;

    function automatic logic [3:0] to_gray(input logic [3:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    function automatic logic [3:0] from_gray(input logic [3:0] gray);
        return gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3);
    endfunction

    // STEP TOWARD THE TARGET
    always_comb begin
        code = from_gray(sel ^ SEL_MASK);
        target = request ^ SIGN_FLIP;
        next_code = code;
        if (code < target) next_code = code + 4'd1;
        else if (code > target) next_code = code - 4'd1;
    end

    // REGISTERS
    // Every register resets to zero: a zero request asks for code 8, and sel 0000 is code 8.
    // The select lines come straight from flip-flops, so a step changes exactly one line with no glitch.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            sync_first <= '0;
            sync_second <= '0;
            sample <= '0;
            request <= '0;
            sel <= '0;
        end else begin
            sync_first <= trim;
            sync_second <= sync_first;
            sample <= sync_second;
            if (sync_second == sample) request <= sync_second;
            sel <= to_gray(next_code) ^ SEL_MASK;
        end
    end

endmodule
