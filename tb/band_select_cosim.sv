// Band select for d_cosim

`timescale 1ns/1ps

// Keep one input and one output vector, which d_cosim maps to its nodes in order, MSB first
module band_select_cosim (
    input  logic [4:0]  pins_in,
    output logic [18:0] pins_out
);

    band_select selector (
        .clk     (pins_in[4]),
        .rst_n   (pins_in[3]),
        .aux_en  (pins_in[2]),
        .flag_hi (pins_in[1]),
        .flag_lo (pins_in[0]),
        .bank    (pins_out[18:4]),
        .preset  (pins_out[3]),
        .osc_en  (pins_out[2]),
        .sense   (pins_out[1]),
        .locked  (pins_out[0])
    );

endmodule
