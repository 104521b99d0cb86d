// =============================================================================
// converter.sv  controller driving the modulator model
// =============================================================================

`timescale 1ns / 1ps

module converter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osr_256,
    input  logic [5:0]  offset_code,
    input  real         sensor,
    output logic        bit_q,
    output logic        integrator_reset,
    output logic [5:0]  dac_code,
    output logic [15:0] code,
    output logic        valid,
    output logic        busy
);

    controller control (
        .clk              (clk),
        .rst_n            (rst_n),
        .start            (start),
        .osr_256          (osr_256),
        .offset_code      (offset_code),
        .bit_in           (bit_q),
        .integrator_reset (integrator_reset),
        .dac_code         (dac_code),
        .code             (code),
        .valid            (valid),
        .busy             (busy)
    );

    modulator loop (
        .clk              (clk),
        .integrator_reset (integrator_reset),
        .dac_code         (dac_code),
        .sensor           (sensor),
        .bit_out          (bit_q)
    );

endmodule
