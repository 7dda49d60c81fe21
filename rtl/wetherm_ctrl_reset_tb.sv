// ---------------------------------------------------------------------------
// wetherm_ctrl_reset_tb.sv    controller outputs under reset with unknown inputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module wetherm_ctrl_reset_tb;

    localparam int LENGTH = 128;
    localparam int WARMUP = 32;

    logic        clk   = 1'bx;
    logic        rst_n;
    logic        start = 1'bx;
    logic        bs    = 1'bx;
    logic        swap_en = 1'bx;
    logic [7:0]  dem;
    logic        swap;
    logic        int_rst;
    logic [12:0] count;
    logic        count_swap;
    logic        done;
    logic        busy;

    wetherm_ctrl #(.LENGTH(LENGTH), .WARMUP(WARMUP)) dut (.*);

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------

    // Each output counts once while reset is held and once after release,
    // however often it is seen unknown. Every sample under reset is also
    // held against the reset values.

    bit [6:0] unknown_held;
    bit [6:0] unknown_released;
    int       samples_held;
    int       samples_released;
    int       wrong_held;
    int       failures;

    function automatic bit [6:0] unknown_outputs();
        return {$isunknown(dem), $isunknown(swap), $isunknown(int_rst), $isunknown(count),
                $isunknown(count_swap), $isunknown(done), $isunknown(busy)};
    endfunction

    function automatic bit reset_values();
        return dem === 8'b0000_0001 && swap === 1'b0 && int_rst === 1'b1 && count === 13'd0 &&
               count_swap === 1'b0 && done === 1'b0 && busy === 1'b0;
    endfunction

    task automatic sample();
        if (rst_n === 1'b0) begin
            unknown_held |= unknown_outputs();
            wrong_held += !reset_values();
            samples_held++;
        end else begin
            unknown_released |= unknown_outputs();
            samples_released++;
        end
    endtask

    // every 50 ns from the first instant after reset is asserted
    initial begin
        #0.001;
        forever begin
            sample();
            #50;
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    // Reset is driven low at time 0, after a #0 so that the flip-flops
    // already wait on its falling edge. An initial value would give them no
    // event, and they would stay unknown until the first clock edge.

    initial #0 rst_n = 1'b0;

    // The clock and inputs start unknown, then toggle while reset is held.
    // After release bs toggles at random and one start follows the warm-up,
    // so the controller runs through a whole conversion.

    initial begin
        #300;
        clk = 1'b0;
        forever #500 clk = ~clk;
    end

    initial begin
        #2700;
        repeat (12) begin
            start   = $urandom_range(0, 1);
            bs      = $urandom_range(0, 1);
            swap_en = $urandom_range(0, 1);
            #370;
        end
        start   = 1'bx;
        bs      = 1'bz;
        swap_en = 1'bx;
        #2000;
        start   = 1'b0;
        bs      = 1'b0;
        swap_en = 1'b1;
        #1250;
        rst_n = 1'b1;
        for (int clock = 0; clock < WARMUP + LENGTH + 20; clock++) begin
            start = (clock == WARMUP + 4);
            bs    = $urandom_range(0, 1);
            #1000;
        end

        // the conversion after release must have ended with the swap on
        failures = wrong_held + ((done === 1'b1 && busy === 1'b0 && count_swap === 1'b1) ? 0 : 1);

        $display("samples_held = %0d", samples_held);
        $display("samples_released = %0d", samples_released);
        $display("unknown_held = %0d", $countones(unknown_held));
        $display("unknown_released = %0d", $countones(unknown_released));
        $display("wrong_held = %0d", wrong_held);
        $display("reset_unknowns = %0d", $countones(unknown_held) + $countones(unknown_released));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
