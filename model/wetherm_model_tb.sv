// ---------------------------------------------------------------------------
// wetherm_model_tb.sv    controller and model, back-to-back conversions
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module wetherm_model_tb #(
    parameter int LENGTH      = 128,
    parameter int WARMUP      = 32,
    parameter int CONVERSIONS = 1,
    parameter bit SWAP        = 1'b1,   // PNP swap mode, +swap=0 or 1 overrides
    parameter int TAP         = 0       // count and residue also after TAP clocks
);

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        swap_en = SWAP;
    logic        bs;
    logic [7:0]  dem;
    logic        swap;
    logic        int_rst;
    logic [12:0] count;
    logic        count_swap;
    logic        done;
    logic        busy;
    real         x1, x2;
    real         x1_edge;
    integer      finished = 0;
    integer      mode;

    wetherm_ctrl #(.LENGTH(LENGTH), .WARMUP(WARMUP)) controller (
        .clk(clk), .rst_n(rst_n), .start(start), .bs(bs), .swap_en(swap_en), .dem(dem),
        .swap(swap), .int_rst(int_rst), .count(count), .count_swap(count_swap), .done(done), .busy(busy)
    );

    wetherm_model model (
        .clk(clk), .dem(dem), .swap(swap), .int_rst(int_rst), .bs(bs), .x1(x1), .x2(x2)
    );

    initial
        if ($value$plusargs("swap=%d", mode))
            swap_en = (mode != 0);

    // clock, first rising edge at 500 ns as in the circuit bench
    always #500 clk = ~clk;

    // reset and start between clock edges, start held
    initial begin
        #1250 start = 1'b1;
        #1000 rst_n = 1'b1;
    end

    // x1 before int_rst clears it on the edge that ends a conversion
    always @(posedge clk)
        x1_edge = x1;

    // Tap: the controller leaves a clock counted wherever it is busy with
    // the integrators free, and the decision and x1 read on that edge are
    // those of a conversion ending there.
    if (TAP > 0) begin : tap
        int clocks = 0;
        int ones = 0;

        always @(posedge clk)
            if (busy && !int_rst) begin
                clocks++;
                ones += int'(bs);
                if (clocks == TAP)
                    $display("conversion %0d tap %0d count %0d residue %.9e", finished, TAP, ones, x1);
            end else begin
                clocks = 0;
                ones = 0;
            end
    end

    always @(posedge done) begin
        #1;
        if (count_swap !== swap_en)
            $fatal(1, "wetherm_model_tb: conversion reported swap mode %b where the bench set %b", count_swap, swap_en);
        $display("conversion %0d count %0d residue %.9e", finished, count, x1_edge);
        finished++;
        if (finished == CONVERSIONS)
            $finish;
    end

    initial begin
        #(1000.0 * (WARMUP + 8 + CONVERSIONS * (LENGTH + 4)));
        $fatal(1, "wetherm_model_tb: %0d of %0d conversions finished", finished, CONVERSIONS);
    end

endmodule
