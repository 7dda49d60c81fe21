// ---------------------------------------------------------------------------
// wetherm_ctrl_cosim.sv    controller wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, most significant bit first.
module wetherm_ctrl_cosim #(
    parameter int LENGTH = 128,
    parameter int WARMUP = 32
) (
    input  wire [4:0]  inputs,     // clk rst_n start bs swap_en
    output wire [25:0] outputs     // dem[7:0] swap int_rst done busy count_swap count[12:0]
);

    // d_cosim can pass an input through an unknown level at the instant the
    // vector is written, which an asynchronous reset would take as an edge.
    // Each input is therefore held at its last known level.
    logic [4:0] known = 5'b00000;

    always @(inputs)
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (inputs[bit_index] === 1'b0 || inputs[bit_index] === 1'b1)
                known[bit_index] = inputs[bit_index];

    wire [7:0]  dem;
    wire        swap;
    wire        count_swap;
    wire        int_rst;
    wire [12:0] count;
    wire        done;
    wire        busy;

    wetherm_ctrl #(.LENGTH(LENGTH), .WARMUP(WARMUP)) controller (
        .clk        (known[4]),
        .rst_n      (known[3]),
        .start      (known[2]),
        .bs         (known[1]),
        .swap_en    (known[0]),
        .dem        (dem),
        .swap       (swap),
        .int_rst    (int_rst),
        .count      (count),
        .count_swap (count_swap),
        .done    (done),
        .busy    (busy)
    );

    assign outputs = {dem, swap, int_rst, done, busy, count_swap, count};

endmodule
