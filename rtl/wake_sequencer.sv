// ==============================================================================
// wake_sequencer.sv  wake-up sequencer of the quadrature oscillator
// ==============================================================================
`timescale 1ns/1ps

module wake_sequencer #(
    parameter int BIAS_CYCLES    = 4,
    parameter int GOOD_CYCLES    = 12,
    parameter int SETTLE_CYCLES  = 8,
    parameter int LOST_CYCLES    = 8,
    parameter int TIMEOUT_CYCLES = 200
) (
    input  logic clk,
    input  logic rst,
    input  logic amp_near,
    input  logic amp_good,
    output logic kick,
    output logic grow,
    output logic agc_run,
    output logic agc_fast,
    output logic hold,
    output logic ready,
    output logic timeout
);

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        BIAS   = 3'd1,
        GROW   = 3'd2,
        TRIM   = 3'd3,
        RUN    = 3'd4,
        SETTLE = 3'd5
    } state_t;

    localparam int DWELL_MAX  = GOOD_CYCLES > SETTLE_CYCLES ? GOOD_CYCLES : SETTLE_CYCLES;
    localparam int DWELL_BITS = $clog2((LOST_CYCLES > DWELL_MAX ? LOST_CYCLES : DWELL_MAX) + 1);
    localparam int WAKE_BITS  = $clog2(TIMEOUT_CYCLES + 1);

    // ---- reset synchroniser --------------------------------------------------
    // rst clears every flop at once. Its release reaches the logic two clock
    // edges later, so no flop leaves reset on an edge that rst may violate.
    logic [1:0] reset_pipe;
    logic       reset;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) reset_pipe <= 2'b11;
        else     reset_pipe <= {reset_pipe[0], 1'b0};
    end

    assign reset = reset_pipe[1];

    // ---- comparator synchronisers ---------------------------------------------
    logic [1:0] near_pipe;
    logic [1:0] good_pipe;
    logic       near_sync;
    logic       good_sync;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            near_pipe <= 2'b00;
            good_pipe <= 2'b00;
        end else begin
            near_pipe <= {near_pipe[0], amp_near};
            good_pipe <= {good_pipe[0], amp_good};
        end
    end

    assign near_sync = near_pipe[1];
    assign good_sync = good_pipe[1];

    // ---- next state -------------------------------------------------------------
    (* fsm_encoding = "none" *) state_t state;
    state_t                  state_next;
    logic [DWELL_BITS-1:0]   dwell;
    logic [DWELL_BITS-1:0]   dwell_next;
    logic [WAKE_BITS-1:0]    wake;
    logic                    waking;
    logic                    rekick;

    // dwell counts cycles in BIAS, consecutive cycles of amp_good in TRIM and
    // SETTLE and consecutive cycles without it in RUN
    assign waking = (state == BIAS) || (state == GROW) || (state == TRIM) || (state == SETTLE);
    assign rekick = waking && (wake == WAKE_BITS'(TIMEOUT_CYCLES - 1));

    always_comb begin
        state_next = state;
        dwell_next = '0;
        case (state)
            OFF: state_next = BIAS;

            BIAS: begin
                dwell_next = dwell + 1'b1;
                if (dwell == DWELL_BITS'(BIAS_CYCLES - 1)) begin
                    state_next = GROW;
                    dwell_next = '0;
                end
            end

            GROW: if (near_sync) state_next = TRIM;

            // The envelope passes through the amp_good window for about five
            // cycles on its way down from the GROW overshoot at slow, so TRIM
            // needs amp_good held longer than that before the speed changes.
            TRIM: begin
                if (good_sync) dwell_next = dwell + 1'b1;
                if (good_sync && dwell == DWELL_BITS'(GOOD_CYCLES - 1)) begin
                    state_next = SETTLE;
                    dwell_next = '0;
                end
            end

            // The AGC changes to its normal speed here, which steps the
            // amplitude, so READY waits for amp_good held at that speed.
            SETTLE: begin
                if (good_sync) dwell_next = dwell + 1'b1;
                if (good_sync && dwell == DWELL_BITS'(SETTLE_CYCLES - 1)) begin
                    state_next = RUN;
                    dwell_next = '0;
                end
            end

            RUN: begin
                if (!good_sync) dwell_next = dwell + 1'b1;
                if (!good_sync && dwell == DWELL_BITS'(LOST_CYCLES - 1)) begin
                    state_next = TRIM;
                    dwell_next = '0;
                end
            end

            default: state_next = OFF;
        endcase

        // no READY in time: AGC back to its preset and a fresh kick
        if (rekick) begin
            state_next = GROW;
            dwell_next = '0;
        end
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state <= OFF;
            dwell <= '0;
        end else begin
            state <= state_next;
            dwell <= dwell_next;
        end
    end

    // ---- wake-up timer ----------------------------------------------------------
    // The timer runs in every state but RUN, so READY that is lost and never
    // regained also ends in a timeout and a new kick.
    always_ff @(posedge clk or posedge reset) begin
        if (reset)                            wake <= '0;
        else if (state_next == RUN || rekick) wake <= '0;
        else                                  wake <= wake + 1'b1;
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset)       timeout <= 1'b0;
        else if (rekick) timeout <= 1'b1;
    end

    // ---- registered outputs -------------------------------------------------------
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            kick     <= 1'b0;
            grow     <= 1'b0;
            agc_run  <= 1'b0;
            agc_fast <= 1'b0;
            hold     <= 1'b1;
            ready    <= 1'b0;
        end else begin
            kick     <= (state_next == GROW) && (state != GROW || rekick);
            grow     <= (state_next == GROW);
            agc_run  <= (state_next == TRIM) || (state_next == SETTLE) || (state_next == RUN);
            agc_fast <= (state_next == TRIM);
            hold     <= (state_next == OFF) || (state_next == BIAS);
            ready    <= (state_next == RUN);
        end
    end

endmodule
