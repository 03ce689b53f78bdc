// Sequencer with one input and one output vector, for ngspice d_cosim

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [1:0] inputs,
    output logic [1:0] outputs
);

    sequencer sequencer (
        .refclk(inputs[0]),
        .pd    (inputs[1]),
        .pre   (outputs[0]),
        .ready (outputs[1])
    );

endmodule
