// Trim logic with its pins packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module ldo_trim_pins (
    input  logic [5:0] pins_in,   // clk, rstn, trim[3:0]; the first node of the instance is the top bit
    output logic [7:0] pins_out   // sync_first[3:0], sel[3:0]
);

    ldo_trim dut (
        .clk(pins_in[5]),
        .rstn(pins_in[4]),
        .trim(pins_in[3:0]),
        .sel(pins_out[3:0])
    );

    // The first synchroniser stage is brought out so that the bench can see a mixed word captured.
    assign pins_out[7:4] = dut.sync_first;

endmodule
