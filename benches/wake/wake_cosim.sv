// Sequencer wrapper for d_cosim

`timescale 1ns / 1ps

// Pack the pins into one input and one output vector, so the order is fixed for ngspice.
module wake_cosim (
    input  logic [1:0] controls,
    output logic [1:0] flags
);

    wake_sequencer sequencer (
        .clk(controls[1]),
        .pd(controls[0]),
        .fast(flags[1]),
        .ready(flags[0])
    );

endmodule
