// ---------------------------------------------------------------------------
// wetherm_ctrl_tb.sv    self-checking controller bench around the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module wetherm_ctrl_tb;

    parameter int LENGTH = 128;
    localparam int WARMUP = 32;
    localparam int CONVERSIONS = 7;

    logic        clk   = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        bs;
    logic [7:0]  dem;
    logic        int_rst;
    logic [12:0] count;
    logic        done;
    logic        busy;
    real         x1;
    real         x2;

    wetherm_ctrl #(.LENGTH(LENGTH), .WARMUP(WARMUP)) dut (.*);

    wetherm_model model (
        .clk     (clk),
        .dem     (dem),
        .int_rst (int_rst),
        .bs      (bs),
        .x1      (x1),
        .x2      (x2)
    );

    always #500 clk = ~clk;

    // Reset is driven low after a #0 so that the flip-flops already wait on
    // its falling edge and take their reset values at time 0.
    initial #0 rst_n = 1'b0;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    int failures = 0;
    int edges_checked = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display("MISS %0t ns: %s (dem %b int_rst %b busy %b done %b count %0d)",
                         $time, what, dem, int_rst, busy, done, count);
        end
    endtask

    function automatic logic [7:0] rotate(input logic [7:0] pointer);
        return {pointer[6:0], pointer[7]};
    endfunction

    // -----------------------------------------------------------------------
    // Reference
    // -----------------------------------------------------------------------

    // A start seen on an edge while the controller is warming up or busy is
    // queued, at most one deep, and begins a conversion on the first idle
    // edge. The count is the number of decisions that the first integrator
    // took, read on bs when ph2 starts with int_rst low.

    int          warm_edges;       // edges since reset was released
    bit          pending;          // a start waits for the controller
    bit          integrated;       // the clock before this edge integrated
    logic        decision;         // bs as the integrators took it
    int          integrated_clocks;
    int          ones;
    int          conversions_begun = 0;
    int          conversions_done = 0;
    logic [12:0] last_count;

    task automatic clear_reference();
        warm_edges = 0;
        pending = 1'b0;
        integrated = 1'b0;
        integrated_clocks = 0;
        ones = 0;
        last_count = '0;
    endtask

    initial clear_reference();

    // decision taken in ph2, 10 ns after the falling clock edge
    always @(negedge clk) begin
        #10;
        if (rst_n === 1'b1 && int_rst === 1'b0) begin
            integrated = 1'b1;
            decision = bs;
            integrated_clocks++;
            ones += (bs === 1'b1);
            check(bs === 1'b0 || bs === 1'b1, "decision known while integrating");
        end
    end

    // outputs of an asserted reset
    task automatic check_reset_values(input string when);
        check(dem === 8'b0000_0001 && int_rst === 1'b1 && count === 13'd0 &&
              done === 1'b0 && busy === 1'b0, {"reset values ", when});
    endtask

    always @(negedge rst_n) begin
        #1;
        check_reset_values("at the reset edge");
        clear_reference();
    end

    // pointer on every change
    always @(dem) begin
        #0.001;
        check($countones(dem) == 1 && !$isunknown(dem), "DEM pointer one-hot at all times");
    end

    // every clock edge against the reference
    always @(posedge clk) begin
        logic [7:0]  dem_before;
        logic        busy_before, done_before, start_before, step;
        logic [12:0] count_before;

        dem_before   = dem;
        busy_before  = busy;
        done_before  = done;
        count_before = count;
        start_before = start;
        step         = integrated;
        integrated   = 1'b0;
        #1;

        if (rst_n !== 1'b1) begin
            check_reset_values("while reset is held");
            clear_reference();
        end else begin
            edges_checked++;

            // pointer
            if (step && decision === 1'b0)
                check(dem === rotate(dem_before), "DEM pointer steps after a 0");
            else
                check(dem === dem_before, "DEM pointer holds after a 1 and between conversions");

            if (warm_edges < WARMUP) begin
                // warm-up
                warm_edges++;
                if (start_before)
                    pending = 1'b1;
                check(int_rst === 1'b1 && busy === 1'b0 && done === 1'b0,
                      "integrators held and no conversion during the warm-up");
                check(count === count_before, "count holds during the warm-up");

            end else if (busy_before === 1'b0) begin
                // idle
                if (start_before || pending) begin
                    pending = 1'b0;
                    integrated_clocks = 0;
                    ones = 0;
                    conversions_begun++;
                    check(busy === 1'b1 && done === 1'b0, "conversion begins on a start");
                end else begin
                    check(busy === 1'b0, "no conversion without a start");
                    check(done === done_before, "done holds until the next start");
                end
                check(int_rst === 1'b1, "integrators held on the first clock of a conversion");
                check(count === count_before, "count holds until the end of the next conversion");

            end else begin
                // converting
                if (start_before)
                    pending = 1'b1;
                if (integrated_clocks == LENGTH) begin
                    conversions_done++;
                    last_count = 13'(ones);
                    check(busy === 1'b0 && done === 1'b1 && int_rst === 1'b1,
                          "busy falls, done rises and the integrators reset at the end");
                    check(count === 13'(ones), $sformatf("count %0d equals the %0d ones integrated",
                                                         count, ones));
                end else begin
                    check(busy === 1'b1 && done === 1'b0, "busy held during a conversion");
                    check(count === count_before, "count holds during a conversion");
                    check(integrated_clocks < LENGTH, "no more clocks integrated than counted");
                end
            end

            check(!(int_rst === 1'b0 && busy !== 1'b1), "integrators run only while busy");
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    // Inputs change 250 ns after a rising edge, and reset is released halfway
    // between edges, as the analog side would drive them.

    task automatic edges(input int number);
        repeat (number) @(posedge clk);
        #250;
    endtask

    task automatic pulse_start();
        start = 1'b1;
        edges(1);
        start = 1'b0;
    endtask

    task automatic wait_done(input int conversions);
        while (conversions_done < conversions)
            edges(1);
    endtask

    task automatic wait_begun(input int conversions);
        while (conversions_begun < conversions)
            edges(1);
    endtask

    initial begin
        // start held through reset and the warm-up
        start = 1'b1;
        #2000 rst_n = 1'b1;
        edges(10);
        start = 1'b0;
        wait_done(1);

        // result held while idle
        edges(20);
        check(done === 1'b1 && count === last_count, "result held while idle");

        // start during a conversion: queued
        pulse_start();
        edges(LENGTH / 2);
        pulse_start();
        wait_done(3);
        check(conversions_begun == 3, "queued start served once");

        // back to back with start held high
        start = 1'b1;
        wait_begun(5);
        start = 1'b0;
        wait_done(5);
        edges(5);

        // reset in the middle of a conversion
        pulse_start();
        wait_begun(6);
        edges(LENGTH / 2);
        #123 rst_n = 1'b0;
        #1500 rst_n = 1'b1;
        check(conversions_done == 5 && busy === 1'b0, "reset cuts the conversion short");

        // clean conversion after the reset
        pulse_start();
        wait_done(6);
        edges(5);

        check(conversions_begun == CONVERSIONS && conversions_done == CONVERSIONS - 1,
              "every conversion but the one cut short ended");
        check(edges_checked > (CONVERSIONS - 1) * LENGTH, "edges checked");
        $display("length = %0d", LENGTH);
        $display("conversions = %0d", conversions_done);
        $display("edges_checked = %0d", edges_checked);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a hung run
    initial begin
        #(1000.0 * (CONVERSIONS + 2) * (LENGTH + 2 * WARMUP + 10));
        $display("MISS %0t ns: bench timed out", $time);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
