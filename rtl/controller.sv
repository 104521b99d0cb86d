// =============================================================================
// controller.sv  conversion controller and sinc-squared decimator
// =============================================================================

`timescale 1ns / 1ps

module controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osr_256,
    input  logic [5:0]  offset_code,
    input  logic        bit_in,
    output logic        integrator_reset,
    output logic [5:0]  dac_code,
    output logic [15:0] code,
    output logic        valid,
    output logic        busy
);

    typedef enum logic [1:0] {IDLE, RESET, CONVERT} state_t;

    state_t      state;
    logic [8:0]  remaining;
    logic [8:0]  first_sum;
    logic [15:0] second_sum;
    logic [8:0]  first_next;
    logic [15:0] second_next;

    // second accumulator plus first: each bit weighted by N - k + 2
    assign first_next  = first_sum + 9'(bit_in);
    assign second_next = second_sum + 16'(first_next);

    // Bit y(k) is latched by the quantizer just after the edge that opens
    // cycle k and is taken here on the edge that closes it, so the first
    // sample falls one cycle after the reset cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            remaining        <= '0;
            first_sum        <= '0;
            second_sum       <= '0;
            integrator_reset <= 1'b0;
            dac_code         <= '0;
            code             <= '0;
            valid            <= 1'b0;
            busy             <= 1'b0;
        end else begin
            valid <= 1'b0;

            case (state)
                // offset code and OSR are taken only here, so a change of
                // either pin during a conversion acts on the next one
                IDLE: begin
                    if (start) begin
                        dac_code         <= offset_code;
                        remaining        <= osr_256 ? 9'd256 : 9'd64;
                        integrator_reset <= 1'b1;
                        busy             <= 1'b1;
                        state            <= RESET;
                    end
                end

                RESET: begin
                    integrator_reset <= 1'b0;
                    first_sum        <= '0;
                    second_sum       <= '0;
                    state            <= CONVERT;
                end

                CONVERT: begin
                    first_sum  <= first_next;
                    second_sum <= second_next;
                    remaining  <= remaining - 9'd1;
                    if (remaining == 9'd1) begin
                        code  <= second_next + 16'(first_next);
                        valid <= 1'b1;
                        busy  <= 1'b0;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
