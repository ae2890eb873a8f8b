// ==============================================================================
// sequencer_cosim.sv  vector wrapper of the sequencer for d_cosim
// ==============================================================================
`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [3:0] in,
    output logic [6:0] out
);

    wake_sequencer sequencer (
        .clk      (in[0]),
        .rst      (in[1]),
        .amp_near (in[2]),
        .amp_good (in[3]),
        .kick     (out[0]),
        .grow     (out[1]),
        .agc_run  (out[2]),
        .agc_fast (out[3]),
        .hold     (out[4]),
        .ready    (out[5]),
        .timeout  (out[6])
    );

endmodule
