// ---------------------------------------------------------------------------
// ctrl_tb.sv    controller sequence cases for pytest
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

    localparam int LENGTH = 48;
    localparam int WARMUP = 32;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        bs = 1'b0;
    logic        swap_en = 1'b1;
    logic [7:0]  dem;
    logic        swap;
    logic        int_rst;
    logic [12:0] count;
    logic        count_swap;
    logic        done;
    logic        busy;

    int failures = 0;
    int expected_ones = 0;
    int counted = 0;
    int edges = 0;
    int seed = 5;
    int dem_cycles = 0;
    int swapped = 0;
    logic [7:0] pointer = 8'b0000_0001;
    logic expected_swap = 1'b0;

    wetherm_ctrl #(.LENGTH(LENGTH), .WARMUP(WARMUP)) dut (.*);

    always #500 clk = ~clk;

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("MISS %0t %s", $time, what);
        end
    endtask

    // stimulus and reference
    initial begin
        #1200 rst_n = 1'b1;
        start = 1'b1;

        // warm-up: integrators held, nothing counted
        repeat (WARMUP) begin
            @(posedge clk); #1;
            check(int_rst && !busy && !done, "integrators held during warm-up");
        end

        // clear clock
        @(posedge clk); #1;
        start = 1'b0;
        check(busy && int_rst, "clear clock resets the integrators");
        check(dem == 8'b0000_0001 && !swap, "pointer and swap state at their first values");
        @(posedge clk); #1;
        check(busy && !int_rst, "integrators released");

        // counted clocks
        while (counted < LENGTH) begin
            bs = 1'($random(seed));
            @(posedge clk);
            expected_ones += bs;
            if (!bs) begin
                if (pointer[7])
                    dem_cycles = (dem_cycles + 1) % 4;
                pointer = {pointer[6:0], pointer[7]};
                expected_swap = dem_cycles == 1 || dem_cycles == 2;
            end
            counted++;
            #1;
            swapped += swap;
            check(swap == expected_swap, "swap state 0, 1, 1, 0 over the DEM cycles");
            check(dem == (expected_swap ? ~pointer : pointer), "DEM pointer steps after each 0");
            check($countones(dem) == (swap ? 7 : 1), "DEM lines one-hot, or one-cold in swap state 1");
            if (counted < LENGTH)
                check(count == 13'd0 && !done, "count holds until the end");
        end
        check(done && !busy && count == 13'(expected_ones) && count_swap, "count and done at the end");
        check(swapped > 0, "swap state 1 reached");

        // result holds while idle
        repeat (5) begin
            bs = ~bs;
            @(posedge clk); #1;
            check(done && count == 13'(expected_ones) && int_rst, "result holds until the next start");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
