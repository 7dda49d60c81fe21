// ---------------------------------------------------------------------------
// wetherm_model_tb.sv    controller and model, conversions from reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module wetherm_model_tb #(
    parameter int LENGTH      = 128,
    parameter int WARMUP      = 32,
    parameter int CONVERSIONS = 1
);

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        bs;
    logic [7:0]  dem;
    logic        swap;
    logic        int_rst;
    logic [12:0] count;
    logic        done;
    logic        busy;
    real         x1, x2;
    real         x1_edge;
    integer      finished = 0;

    wetherm_ctrl #(.LENGTH(LENGTH), .WARMUP(WARMUP)) controller (
        .clk(clk), .rst_n(rst_n), .start(start), .bs(bs), .swap_en(1'b0), .dem(dem),
        .swap(swap), .int_rst(int_rst), .count(count), .count_swap(), .done(done), .busy(busy)
    );

    wetherm_model model (
        .clk(clk), .dem(dem), .swap(swap), .int_rst(int_rst), .bs(bs), .x1(x1), .x2(x2)
    );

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

    always @(posedge done) begin
        #1;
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
