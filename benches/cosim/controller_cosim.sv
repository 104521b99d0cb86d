// =============================================================================
// controller_cosim.sv  controller behind one input and one output vector
// =============================================================================

`timescale 1ns / 1ps

module controller_cosim (
    input  logic [10:0] pins_in,
    output logic [24:0] pins_out
);

    controller core (
        .clk              (pins_in[0]),
        .rst_n            (pins_in[1]),
        .start            (pins_in[2]),
        .osr_256          (pins_in[3]),
        .offset_code      (pins_in[9:4]),
        .bit_in           (pins_in[10]),
        .integrator_reset (pins_out[0]),
        .dac_code         (pins_out[6:1]),
        .code             (pins_out[22:7]),
        .valid            (pins_out[23]),
        .busy             (pins_out[24])
    );

endmodule
