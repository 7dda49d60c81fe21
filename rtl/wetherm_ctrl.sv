// ---------------------------------------------------------------------------
// wetherm_ctrl.sv    conversion sequencer, DEM pointer, swap and counter
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module wetherm_ctrl #(
    parameter int LENGTH = 4096,   // clocks counted per conversion
    parameter int WARMUP = 32      // clocks held in reset after rst_n rises
) (
    input  logic        clk,       // ph1
    input  logic        rst_n,
    input  logic        start,
    input  logic        bs,
    input  logic        swap_en,   // PNP swap mode, on in the product
    output logic [7:0]  dem,       // one-hot, or one-cold in swap state 1
    output logic        swap,      // swap state, to the modulator
    output logic        int_rst,
    output logic [12:0] count,
    output logic        count_swap, // swap mode of the conversion in count
    output logic        done,
    output logic        busy
);

    typedef enum logic [1:0] {WARM, IDLE, CLEAR, RUN} state_t;

    localparam int CLOCK_BITS = $clog2(LENGTH + 1);
    localparam int WARM_BITS  = $clog2(WARMUP + 1);

    state_t                state;
    logic [CLOCK_BITS-1:0] clocks;
    logic [WARM_BITS-1:0]  warm_clocks;
    logic [12:0]           ones;
    logic                  request;
    logic [7:0]            pointer;      // one-hot DEM state
    logic [1:0]            dem_cycles;   // DEM cycles completed, modulo 4
    logic                  swap_mode;    // swap_en latched at CLEAR

    // The swap state steps only where the pointer completes its eight steps,
    // 0, 1, 1, 0 over four DEM cycles, and drives the DEM lines one-cold.
    wire [7:0] pointer_next = {pointer[6:0], pointer[7]};
    wire [1:0] cycles_next  = pointer[7] ? dem_cycles + 2'd1 : dem_cycles;
    wire       swap_next    = swap_mode && (cycles_next == 2'd1 || cycles_next == 2'd2);

    // Sequencer
    // bs is sampled on ph1, after the previous clock's ph2 has used it. The
    // decision read on the CLEAR edge was taken with the integrators shorted,
    // so counting starts on the edge after it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= WARM;
            warm_clocks <= '0;
            clocks      <= '0;
            ones        <= '0;
            request     <= 1'b0;
            pointer     <= 8'b0000_0001;
            dem_cycles  <= '0;
            swap_mode   <= 1'b0;
            dem         <= 8'b0000_0001;
            swap        <= 1'b0;
            int_rst     <= 1'b1;
            count       <= '0;
            count_swap  <= 1'b0;
            done        <= 1'b0;
            busy        <= 1'b0;
        end else begin
            if (start)
                request <= 1'b1;

            case (state)
                WARM: begin
                    if (warm_clocks == WARM_BITS'(WARMUP - 1))
                        state <= IDLE;
                    else
                        warm_clocks <= warm_clocks + 1'b1;
                end

                IDLE: begin
                    if (start || request) begin
                        state   <= CLEAR;
                        request <= 1'b0;
                        done    <= 1'b0;
                        busy    <= 1'b1;
                        ones    <= '0;
                        clocks  <= '0;
                        // every conversion runs its sequences from their start
                        swap_mode  <= swap_en;
                        pointer    <= 8'b0000_0001;
                        dem_cycles <= '0;
                        dem        <= 8'b0000_0001;
                        swap       <= 1'b0;
                    end
                end

                CLEAR: begin
                    state   <= RUN;
                    int_rst <= 1'b0;
                end

                RUN: begin
                    ones   <= ones + 13'(bs);
                    clocks <= clocks + 1'b1;
                    if (!bs) begin
                        pointer    <= pointer_next;
                        dem_cycles <= cycles_next;
                        swap       <= swap_next;
                        dem        <= swap_next ? ~pointer_next : pointer_next;
                    end
                    if (clocks == CLOCK_BITS'(LENGTH - 1)) begin
                        state   <= IDLE;
                        int_rst <= 1'b1;
                        count   <= ones + 13'(bs);
                        count_swap <= swap_mode;
                        done    <= 1'b1;
                        busy    <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
