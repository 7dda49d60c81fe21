// ---------------------------------------------------------------------------
// wetherm_ctrl_tb.sv    self-checking controller bench around the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module wetherm_ctrl_tb;

    parameter int LENGTH = 128;
    localparam int WARMUP = 32;
    localparam int CONVERSIONS = 11;

    logic        clk     = 1'b0;
    logic        rst_n;
    logic        start   = 1'b0;
    logic        swap_en = 1'b1;
    logic        bs;
    logic        model_bs;
    logic [7:0]  dem;
    logic        swap;
    logic        int_rst;
    logic [12:0] count;
    logic        count_swap;
    logic        done;
    logic        busy;
    real         x1;
    real         x2;

    wetherm_ctrl #(.LENGTH(LENGTH), .WARMUP(WARMUP)) dut (.*);

    wetherm_model model (
        .clk     (clk),
        .dem     (dem),
        .swap    (swap),
        .int_rst (int_rst),
        .bs      (model_bs),
        .x1      (x1),
        .x2      (x2)
    );

    // Decisions from the bench, a 1 on every seventh clock, so that a
    // conversion at any of the bench's lengths ends partway through the
    // swap sequence. The model runs on with its own decisions meanwhile.
    logic forced    = 1'b0;
    logic forced_bs = 1'b0;
    int   forced_clocks = 0;

    always @(posedge clk) begin
        #35;
        forced_bs = (forced_clocks % 7 == 6);
        forced_clocks++;
    end

    assign bs = forced ? forced_bs : model_bs;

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
                $display("MISS %0t ns: %s (dem %b swap %b int_rst %b busy %b done %b count %0d count_swap %b)",
                         $time, what, dem, swap, int_rst, busy, done, count, count_swap);
        end
    endtask

    // -----------------------------------------------------------------------
    // Reference
    // -----------------------------------------------------------------------

    // A start seen on an edge while the controller is warming up or busy is
    // queued, at most one deep, and begins a conversion on the first idle
    // edge. That edge enters CLEAR, latches swap_en as the conversion's swap
    // mode and returns the pointer, the DEM-cycle count and the swap state
    // to 0. The pointer steps after each integrated clock whose decision was
    // 0, and the swap state follows 0, 1, 1, 0 over the DEM cycles when the
    // mode is on. The count is the number of decisions that the first
    // integrator took, read on bs when ph2 starts with int_rst low.

    int          warm_edges;       // edges since reset was released
    bit          pending;          // a start waits for the controller
    bit          integrated;       // the clock before this edge integrated
    logic        decision;         // bs as the integrators took it
    int          integrated_clocks;
    int          ones;
    int          pointer;          // DEM line of the pointer, 0 to 7
    int          dem_cycles;       // DEM cycles completed, modulo 4
    bit          swap_mode;        // swap_en latched at CLEAR
    int          conversions_begun = 0;
    int          conversions_done = 0;
    logic [12:0] last_count;

    // coverage
    int          swapped_clocks = 0;     // integrated in swap state 1
    int          conversions_swap [0:1] = '{0, 0};
    int          unaligned_pointer = 0;  // CLEARs with the pointer off line 0
    int          unaligned_cycles = 0;   // CLEARs with DEM cycles counted

    task automatic clear_reference();
        warm_edges = 0;
        pending = 1'b0;
        integrated = 1'b0;
        integrated_clocks = 0;
        ones = 0;
        pointer = 0;
        dem_cycles = 0;
        swap_mode = 1'b0;
        last_count = '0;
    endtask

    initial clear_reference();

    function automatic logic expected_swap();
        return swap_mode && (dem_cycles == 1 || dem_cycles == 2);
    endfunction

    function automatic logic [7:0] expected_dem();
        logic [7:0] line = 8'b0000_0001 << pointer;
        return expected_swap() ? ~line : line;
    endfunction

    // decision taken in ph2, 10 ns after the falling clock edge
    always @(negedge clk) begin
        #10;
        if (rst_n === 1'b1 && int_rst === 1'b0) begin
            integrated = 1'b1;
            decision = bs;
            integrated_clocks++;
            ones += (bs === 1'b1);
            swapped_clocks += (swap === 1'b1);
            check(bs === 1'b0 || bs === 1'b1, "decision known while integrating");
        end
    end

    // outputs of an asserted reset
    task automatic check_reset_values(input string when);
        check(dem === 8'b0000_0001 && swap === 1'b0 && int_rst === 1'b1 && count === 13'd0 &&
              count_swap === 1'b0 && done === 1'b0 && busy === 1'b0, {"reset values ", when});
    endtask

    always @(negedge rst_n) begin
        #1;
        check_reset_values("at the reset edge");
        clear_reference();
    end

    // DEM lines on every change
    always @(dem or swap) begin
        #0.001;
        check(!$isunknown(dem) && !$isunknown(swap), "DEM lines and swap state known");
        if (swap === 1'b1)
            check($countones(dem) == 7, "DEM lines one-cold in swap state 1");
        else
            check($countones(dem) == 1, "DEM lines one-hot in swap state 0");
    end

    // every clock edge against the reference
    always @(posedge clk) begin
        logic        busy_before, done_before, start_before, swap_en_before, count_swap_before;
        logic        step, begins;
        logic [12:0] count_before;

        busy_before       = busy;
        done_before       = done;
        count_before      = count;
        count_swap_before = count_swap;
        start_before      = start;
        swap_en_before    = swap_en;
        step              = integrated;
        integrated        = 1'b0;
        #1;

        if (rst_n !== 1'b1) begin
            check_reset_values("while reset is held");
            clear_reference();
        end else begin
            edges_checked++;
            begins = warm_edges >= WARMUP && busy_before === 1'b0 && (start_before || pending);

            // pointer and swap state
            if (begins) begin
                unaligned_pointer += (pointer != 0);
                unaligned_cycles  += (dem_cycles != 0);
                pointer    = 0;
                dem_cycles = 0;
                swap_mode  = swap_en_before;
                check(dem === 8'b0000_0001 && swap === 1'b0,
                      "pointer on line 0 and swap state 0 at CLEAR");
            end else if (step && decision === 1'b0) begin
                pointer = (pointer + 1) % 8;
                if (pointer == 0)
                    dem_cycles = (dem_cycles + 1) % 4;
            end
            check(swap === expected_swap(),
                  $sformatf("swap state %b after %0d DEM cycles with swap mode %b",
                            expected_swap(), dem_cycles, swap_mode));
            check(dem === expected_dem(),
                  $sformatf("DEM lines %b, pointer on line %0d", expected_dem(), pointer));

            if (warm_edges < WARMUP) begin
                // warm-up
                warm_edges++;
                if (start_before)
                    pending = 1'b1;
                check(int_rst === 1'b1 && busy === 1'b0 && done === 1'b0,
                      "integrators held and no conversion during the warm-up");
                check(count === count_before && count_swap === count_swap_before,
                      "result holds during the warm-up");

            end else if (busy_before === 1'b0) begin
                // idle
                if (begins) begin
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
                check(count === count_before && count_swap === count_swap_before,
                      "result holds until the end of the next conversion");

            end else begin
                // converting
                if (start_before)
                    pending = 1'b1;
                if (integrated_clocks == LENGTH) begin
                    conversions_done++;
                    conversions_swap[swap_mode]++;
                    last_count = 13'(ones);
                    check(busy === 1'b0 && done === 1'b1 && int_rst === 1'b1,
                          "busy falls, done rises and the integrators reset at the end");
                    check(count === 13'(ones), $sformatf("count %0d equals the %0d ones integrated",
                                                         count, ones));
                    check(count_swap === swap_mode,
                          $sformatf("count_swap %b is the swap mode latched at CLEAR", swap_mode));
                end else begin
                    check(busy === 1'b1 && done === 1'b0, "busy held during a conversion");
                    check(count === count_before && count_swap === count_swap_before,
                          "result holds during a conversion");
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

    task automatic expect_mode(input logic mode, input string what);
        check(count_swap === mode, $sformatf("count_swap %b %s", mode, what));
    endtask

    initial begin
        // start held through reset and the warm-up
        start = 1'b1;
        #2000 rst_n = 1'b1;
        edges(10);
        start = 1'b0;
        wait_done(1);
        expect_mode(1'b1, "with the swap on");

        // result held while idle
        edges(20);
        check(done === 1'b1 && count === last_count, "result held while idle");

        // start during a conversion: queued
        pulse_start();
        edges(LENGTH / 2);
        pulse_start();
        wait_done(3);
        check(conversions_begun == 3, "queued start served once");

        // back to back with start held high, the first on forced decisions
        forced = 1'b1;
        start = 1'b1;
        wait_done(4);
        forced = 1'b0;
        wait_begun(5);
        start = 1'b0;
        wait_done(5);
        edges(5);

        // swap off
        swap_en = 1'b0;
        pulse_start();
        wait_done(6);
        expect_mode(1'b0, "with the swap off");
        edges(5);

        // Swap mode changed halfway through a conversion, each way, with the
        // next start queued: the change waits for the next CLEAR.
        pulse_start();
        wait_begun(7);
        edges(LENGTH / 2);
        swap_en = 1'b1;
        pulse_start();
        wait_done(7);
        expect_mode(1'b0, "kept after the swap was turned on during the conversion");
        wait_begun(8);
        edges(LENGTH / 2);
        swap_en = 1'b0;
        wait_done(8);
        expect_mode(1'b1, "from the CLEAR after the swap was turned on");
        pulse_start();
        wait_done(9);
        expect_mode(1'b0, "from the CLEAR after the swap was turned off");
        swap_en = 1'b1;
        edges(5);

        // reset in the middle of a conversion
        pulse_start();
        wait_begun(10);
        edges(LENGTH / 2);
        #123 rst_n = 1'b0;
        #1500 rst_n = 1'b1;
        check(conversions_done == 9 && busy === 1'b0 && count_swap === 1'b0,
              "reset cuts the conversion short");

        // clean conversion after the reset
        pulse_start();
        wait_done(10);
        expect_mode(1'b1, "after the reset");
        edges(5);

        check(conversions_begun == CONVERSIONS && conversions_done == CONVERSIONS - 1,
              "every conversion but the one cut short ended");
        check(edges_checked > (CONVERSIONS - 1) * LENGTH, "edges checked");
        check(swapped_clocks > 0, "clocks integrated in swap state 1");
        check(conversions_swap[0] > 0 && conversions_swap[1] > 0,
              "conversions with the swap off and on");
        check(unaligned_pointer > 0 && unaligned_cycles > 0,
              "conversions begun from an unaligned pointer and DEM-cycle count");
        $display("length = %0d", LENGTH);
        $display("conversions = %0d", conversions_done);
        $display("conversions_swap_off = %0d", conversions_swap[0]);
        $display("swapped_clocks = %0d", swapped_clocks);
        $display("unaligned_clears = %0d", unaligned_cycles);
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
