// =============================================================================
// records.sv  model and controller over a list of conversions
// =============================================================================

`timescale 1ns / 1ps

module records;

    localparam real PERIOD = 500.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        osr_256 = 1'b0;
    logic [5:0]  offset_code = '0;
    logic        bit_q;
    logic        integrator_reset;
    logic [5:0]  dac_code;
    logic [15:0] code;
    logic        valid;
    logic        busy;
    real         sensor = 0.0;

    converter dut (
        .clk              (clk),
        .rst_n            (rst_n),
        .start            (start),
        .osr_256          (osr_256),
        .offset_code      (offset_code),
        .sensor           (sensor),
        .bit_q            (bit_q),
        .integrator_reset (integrator_reset),
        .dac_code         (dac_code),
        .code             (code),
        .valid            (valid),
        .busy             (busy)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------ list
    // Each line of +list holds a sensor in farads, an offset code and 0 or 1
    // for OSR 256. Inputs change on the falling edge, away from the
    // controller's edge.
    initial begin
        string path;
        integer file;
        integer count;
        integer index;
        real    value;
        integer offset;
        integer ratio;

        if (!$value$plusargs("list=%s", path))
            $fatal(1, "records: no +list");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "records: cannot open %s", path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        index = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%e %d %d\n", value, offset, ratio);
            if (count != 3) begin
                if ($feof(file) && count <= 0)
                    break;
                $fatal(1, "records: line %0d of %s is not 'sensor code osr'", index + 1, path);
            end

            @(negedge clk);
            sensor      = value;
            offset_code = offset[5:0];
            osr_256     = ratio[0];
            start       = 1'b1;
            @(negedge clk);
            start = 1'b0;
            @(posedge valid);
            $display("record %0d %0d", index, code);
            index++;
        end
        $fclose(file);
        $display("records = %0d", index);
        $finish;
    end

endmodule
