// -----------------------------------------------------------------------------
// band_trim_cosim.sv   band_trim with one input and one output vector
// -----------------------------------------------------------------------------

// Separate ports can reach d_cosim in an order of their own, so the block is
// seen through one vector each way. Without the timescale every output
// stays at 0 under d_cosim.
`timescale 1ns/1ps

module band_trim_cosim (
    input  logic [14:0] inputs,
    output logic [6:0]  outputs
);

    // d_cosim maps each vector MSB first, in the order of the deck's lists
    band_trim trim (
        .clk_ref      (inputs[14]),
        .rst_n        (inputs[13]),
        .start        (inputs[12]),
        .fdiv         (inputs[11]),
        .target       (inputs[10:0]),
        .band         (outputs[6:3]),
        .done         (outputs[2]),
        .no_clock     (outputs[1]),
        .out_of_range (outputs[0])
    );

endmodule
