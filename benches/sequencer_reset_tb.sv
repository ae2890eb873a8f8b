// ==============================================================================
// sequencer_reset_tb.sv  reset test of the wake sequencer
// ==============================================================================
`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD        = 500.0;
    localparam int  EPISODES      = 4;
    localparam int  RESET_CYCLES  = 3;
    localparam int  RUN_CYCLES    = 260;
    localparam int  SEED          = 20260117;

    logic clk;
    logic rst;
    logic amp_near;
    logic amp_good;
    logic kick, grow, agc_run, agc_fast, hold, ready, timeout;

    int seed       = SEED;
    int unknown    = 0;
    int samples    = 0;
    int in_ready   = 0;
    int in_timeout = 0;
    int episode;

    wake_sequencer dut (
        .clk      (clk),
        .rst      (rst),
        .amp_near (amp_near),
        .amp_good (amp_good),
        .kick     (kick),
        .grow     (grow),
        .agc_run  (agc_run),
        .agc_fast (agc_fast),
        .hold     (hold),
        .ready    (ready),
        .timeout  (timeout)
    );

    // The clock is unknown when the first reset arrives.
    initial begin
        clk = 1'bx;
        #(PERIOD / 4);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // ---- checks ------------------------------------------------------------------
    // Each output is tested on its own: $isunknown of a concatenation is not trusted.
    function automatic int bad(input logic value);
        return (value === 1'bx || value === 1'bz) ? 1 : 0;
    endfunction

    task automatic check(input string phase);
        int found;
        found = bad(kick) + bad(grow) + bad(agc_run) + bad(agc_fast) + bad(hold) + bad(ready)
              + bad(timeout);
        samples += 7;
        if (found != 0) begin
            unknown += found;
            $display("unknown output at %0t ns (%s): kick %b grow %b agc_run %b agc_fast %b hold %b ready %b timeout %b",
                     $time, phase, kick, grow, agc_run, agc_fast, hold, ready, timeout);
        end
    endtask

    task automatic random_inputs;
        amp_near = 1'($random(seed));
        amp_good = 1'($random(seed));
        // the last episode never sees amp_good, so it ends in a timeout
        if (episode == EPISODES - 1) amp_good = 1'b0;
    endtask

    // ---- stimulus ------------------------------------------------------------------
    initial begin
        rst      = 1'bx;
        amp_near = 1'bx;
        amp_good = 1'bz;

        for (episode = 0; episode < EPISODES; episode++) begin
            // Reset lands at an odd instant of the cycle, with the inputs unknown.
            #(37.0 + 113.0 * episode);
            rst      = 1'b1;
            amp_near = 1'bx;
            amp_good = 1'bx;
            #1;
            check("reset edge");

            repeat (RESET_CYCLES) begin
                @(negedge clk);
                check("in reset");
            end

            // The comparators must be known after release, since the synchronisers
            // pass whatever they see into the state.
            @(posedge clk);
            #(PERIOD / 5);
            random_inputs();
            rst = 1'b0;

            repeat (RUN_CYCLES) begin
                @(negedge clk);
                check("after release");
                if (ready === 1'b1)   in_ready++;
                if (timeout === 1'b1) in_timeout++;
                // amp_good held high for stretches, so the sequencer can reach RUN
                if (($random(seed) & 7) == 0) random_inputs();
            end
        end

        if (samples == 0) $fatal(1, "reset test made no check");
        $display("checked_samples = %0d", samples);
        $display("ready_cycles = %0d", in_ready);
        $display("timeout_cycles = %0d", in_timeout);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
