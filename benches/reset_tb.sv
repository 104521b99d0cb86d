// =============================================================================
// reset_tb.sv  controller outputs known under and after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD      = 500.0;
    localparam int  OUTPUT_BITS = 25;
    localparam int  HELD        = 4;    // cycles checked with rst_n low
    localparam int  RELEASED    = 4;    // cycles checked after release, no start

    logic        clk         = 1'b0;
    logic        rst_n       = 1'b0;
    logic        start       = 1'b0;
    logic        osr_256     = 1'b1;
    logic [5:0]  offset_code = 6'b100101;
    logic        bit_in      = 1'b1;
    logic        integrator_reset;
    logic [5:0]  dac_code;
    logic [15:0] code;
    logic        valid;
    logic        busy;

    controller control (
        .clk              (clk),
        .rst_n            (rst_n),
        .start            (start),
        .osr_256          (osr_256),
        .offset_code      (offset_code),
        .bit_in           (bit_in),
        .integrator_reset (integrator_reset),
        .dac_code         (dac_code),
        .code             (code),
        .valid            (valid),
        .busy             (busy)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------ unknown bits
    logic [OUTPUT_BITS-1:0] unknown = '0;

    task automatic sample();
        logic [OUTPUT_BITS-1:0] bits;

        bits = {busy, valid, code, dac_code, integrator_reset};
        for (int k = 0; k < OUTPUT_BITS; k++)
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1)
                unknown[k] = 1'b1;
    endtask

    function automatic int count(input int low, input int width);
        int total = 0;

        for (int k = low; k < low + width; k++)
            total += unknown[k];
        return total;
    endfunction

    // ------------------------------------------------------------------ run
    // The fall of rst_n at time 0 is a change from X that a simulator may
    // order before the controller's process waits on it, so the first
    // sample follows a rising edge taken in reset.
    initial begin
        int total;

        repeat (HELD) begin
            @(negedge clk);
            #1 sample();
        end

        rst_n = 1'b1;
        repeat (RELEASED) begin
            @(negedge clk);
            #1 sample();
        end

        $display("  integrator_reset  %2d of  1 bits unknown", count(0, 1));
        $display("  dac_code          %2d of  6 bits unknown", count(1, 6));
        $display("  code              %2d of 16 bits unknown", count(7, 16));
        $display("  valid             %2d of  1 bits unknown", count(23, 1));
        $display("  busy              %2d of  1 bits unknown", count(24, 1));
        total = count(0, OUTPUT_BITS);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
