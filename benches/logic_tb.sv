// =============================================================================
// logic_tb.sv  self-checking controller bench around the modulator model
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD  = 500.0;
    localparam int  ENTRIES = 64;
    localparam int  SHOWN   = 4;        // error lines printed per case

    logic        clk         = 1'b0;
    logic        rst_n       = 1'b0;
    logic        start       = 1'b0;
    logic        osr_256     = 1'b0;
    logic [5:0]  offset_code = '0;
    logic        bit_q;
    logic        integrator_reset;
    logic [5:0]  dac_code;
    logic [15:0] code;
    logic        valid;
    logic        busy;
    real         sensor      = 0.0;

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

    int edges = 0;
    always @(posedge clk) edges++;

    // ------------------------------------------------------------------ conversion list
    string entry_name   [ENTRIES];
    real   entry_sensor [ENTRIES];
    int    entry_offset [ENTRIES];
    int    entry_cycles [ENTRIES];
    int    entry_code   [ENTRIES];
    int    entries = 0;

    task automatic read_entries();
        string  path;
        string  name;
        integer file;
        integer count;
        real    value;
        integer offset;
        integer cycles;
        integer expected;

        if (!$value$plusargs("entries=%s", path))
            $fatal(1, "logic_tb: no +entries");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic_tb: cannot open %s", path);

        while (!$feof(file)) begin
            count = $fscanf(file, "%s %e %d %d %d\n", name, value, offset, cycles, expected);
            if (count != 5) begin
                if ($feof(file) && count <= 0)
                    break;
                $fatal(1, "logic_tb: line %0d of %s is not 'name sensor offset cycles code'",
                       entries + 1, path);
            end
            if (entries == ENTRIES)
                $fatal(1, "logic_tb: more than %0d conversions in %s", ENTRIES, path);
            if (cycles != 64 && cycles != 256)
                $fatal(1, "logic_tb: %s asks for %0d cycles", name, cycles);
            entry_name[entries]   = name;
            entry_sensor[entries] = value;
            entry_offset[entries] = offset;
            entry_cycles[entries] = cycles;
            entry_code[entries]   = expected;
            entries++;
        end
        $fclose(file);
    endtask

    function automatic int find(input string name);
        for (int k = 0; k < entries; k++)
            if (entry_name[k] == name)
                return k;
        $fatal(1, "logic_tb: no conversion named %s", name);
        return -1;
    endfunction

    // ------------------------------------------------------------------ case bookkeeping
    string current;
    int    errors;
    int    failures = 0;

    task automatic open_case(input string name);
        current = name;
        errors  = 0;
    endtask

    task automatic check(input bit ok, input string message);
        if (!ok) begin
            errors++;
            if (errors <= SHOWN)
                $display("  %s: %s", current, message);
        end
    endtask

    task automatic close_case(input string numbers);
        $display("case %-16s %-4s errors=%0d %s", current, errors == 0 ? "pass" : "FAIL", errors, numbers);
        if (errors != 0)
            failures++;
    endtask

    function automatic string outputs();
        return $sformatf("integrator_reset %b busy %b valid %b dac_code %0d code %0d",
                         integrator_reset, busy, valid, dac_code, code);
    endfunction

    // ------------------------------------------------------------------ stimulus and checks
    // Inputs change and outputs are read 1 ns after the falling edge, half a
    // period away from the controller's edge.
    task automatic tick();
        @(negedge clk);
        #1;
    endtask

    task automatic launch(input int index);
        sensor      = entry_sensor[index];
        offset_code = 6'(entry_offset[index]);
        osr_256     = entry_cycles[index] == 256;
        start       = 1'b1;
    endtask

    // Start a conversion on this tick and follow it to its valid tick: the
    // reset cycle, N busy cycles with the code unchanged, then valid with the
    // new code. Back-to-back calls start the next one on the valid tick.
    task automatic convert(input int index, input bit hold, output logic [15:0] result);
        logic [15:0] previous;
        logic [5:0]  registered;
        int          cycles;

        previous     = code;
        registered = 6'(entry_offset[index]);
        cycles     = entry_cycles[index];
        launch(index);

        tick();
        if (!hold)
            start = 1'b0;
        check(integrator_reset === 1'b1 && busy === 1'b1 && valid === 1'b0 && dac_code === registered,
              $sformatf("%s reset cycle: %s", entry_name[index], outputs()));

        for (int j = 2; j <= cycles + 1; j++) begin
            tick();
            check(integrator_reset === 1'b0 && busy === 1'b1 && valid === 1'b0,
                  $sformatf("%s cycle %0d of %0d: %s", entry_name[index], j - 1, cycles, outputs()));
            check(dac_code === registered,
                  $sformatf("%s cycle %0d: dac_code %0d, registered %0d", entry_name[index], j - 1,
                            dac_code, registered));
            check(code === previous,
                  $sformatf("%s cycle %0d: code moved to %0d before valid", entry_name[index], j - 1, code));
        end

        tick();
        check(valid === 1'b1 && busy === 1'b0 && integrator_reset === 1'b0,
              $sformatf("%s valid cycle: %s", entry_name[index], outputs()));
        check(code === 16'(entry_code[index]),
              $sformatf("%s: code %0d, expected %0d", entry_name[index], code, entry_code[index]));
        result = code;
    endtask

    // no conversion running and the code held
    task automatic idle(input int ticks);
        logic [15:0] held;

        held = code;
        repeat (ticks) begin
            tick();
            check(integrator_reset === 1'b0 && busy === 1'b0 && valid === 1'b0 && code === held,
                  $sformatf("idle: %s", outputs()));
        end
    endtask

    task automatic expect_reset_values(input string moment);
        check(integrator_reset === 1'b0 && dac_code === 6'd0 && code === 16'd0
              && valid === 1'b0 && busy === 1'b0,
              $sformatf("%s: %s", moment, outputs()));
    endtask

    // Drop rst_n a quarter period before a rising edge and read the outputs
    // 1 ns later, so only the asynchronous path can have cleared them.
    task automatic pull_reset(input string moment);
        int mark;

        #(PERIOD / 4.0);
        mark  = edges;
        rst_n = 1'b0;
        #1;
        check(edges == mark, $sformatf("%s: a clock edge fell inside the reset check", moment));
        expect_reset_values(moment);
    endtask

    // ------------------------------------------------------------------ cases
    task automatic known_answers();
        logic [15:0] result;
        int          count;
        int          wrong;

        open_case("known_answer");
        count = 0;
        wrong = 0;
        for (int k = 0; k < entries; k++)
            if (entry_name[k] == "known") begin
                convert(k, 1'b0, result);
                idle(2);
                $display("  known %7.3f pF  offset %2d  osr %3d  code %5d  expected %5d",
                         entry_sensor[k] * 1.0e12, entry_offset[k], entry_cycles[k], result, entry_code[k]);
                count++;
                if (result !== 16'(entry_code[k]))
                    wrong++;
            end
        check(count > 0, "no known answers in the list");
        close_case($sformatf("conversions=%0d wrong=%0d", count, wrong));
    endtask

    task automatic back_to_back();
        logic [15:0] first;
        logic [15:0] second;
        int          a;
        int          b;

        open_case("back_to_back");
        a = find("back_first");
        b = find("back_second");
        convert(a, 1'b0, first);
        convert(b, 1'b0, second);
        idle(4);
        close_case($sformatf("code1=%0d expected1=%0d code2=%0d expected2=%0d",
                             first, entry_code[a], second, entry_code[b]));
    endtask

    task automatic held_start();
        logic [15:0] result [3];
        int          index  [3];

        open_case("held_start");
        index[0] = find("held_1");
        index[1] = find("held_2");
        index[2] = find("held_3");
        convert(index[0], 1'b1, result[0]);
        convert(index[1], 1'b1, result[1]);
        convert(index[2], 1'b1, result[2]);
        start = 1'b0;
        idle(4);
        close_case($sformatf("codes=%0d,%0d,%0d expected=%0d,%0d,%0d", result[0], result[1], result[2],
                             entry_code[index[0]], entry_code[index[1]], entry_code[index[2]]));
    endtask

    // Starts in the reset cycle, mid-conversion and in the last cycle; none
    // may restart the conversion or queue another one.
    task automatic start_while_busy();
        logic [15:0] result;
        int          a;
        int          cycles;

        open_case("start_while_busy");
        a      = find("busy");
        cycles = entry_cycles[a];
        fork
            convert(a, 1'b1, result);
            begin
                repeat (2) tick();
                start = 1'b0;
                repeat (8) tick();
                start = 1'b1;
                tick();
                start = 1'b0;
                repeat (cycles - 10) tick();
                start = 1'b1;
                tick();
                start = 1'b0;
            end
        join
        idle(cycles + 4);
        close_case($sformatf("code=%0d expected=%0d extra_starts=3", result, entry_code[a]));
    endtask

    task automatic osr_change();
        logic [15:0] result [3];
        int          index  [3];

        open_case("osr_change");
        index[0] = find("osr_64");
        index[1] = find("osr_256");
        index[2] = find("osr_back");
        fork
            convert(index[0], 1'b0, result[0]);
            begin
                repeat (5) tick();
                osr_256 = 1'b1;
            end
        join
        fork
            convert(index[1], 1'b0, result[1]);
            begin
                repeat (30) tick();
                osr_256 = 1'b0;
            end
        join
        convert(index[2], 1'b0, result[2]);
        idle(2);
        close_case($sformatf("codes=%0d,%0d,%0d expected=%0d,%0d,%0d", result[0], result[1], result[2],
                             entry_code[index[0]], entry_code[index[1]], entry_code[index[2]]));
    endtask

    // offset_code moves on every cycle of the first conversion, never to
    // the registered value
    task automatic offset_change();
        logic [15:0] first;
        logic [15:0] second;
        int          a;
        int          b;

        open_case("offset_change");
        a = find("offset_run");
        b = find("offset_next");
        fork
            convert(a, 1'b0, first);
            for (int j = 1; j <= entry_cycles[a] + 1; j++) begin
                tick();
                offset_code = 6'(entry_offset[a] + 1 + j % 63);
            end
        join
        convert(b, 1'b0, second);
        idle(2);
        close_case($sformatf("code1=%0d expected1=%0d code2=%0d expected2=%0d",
                             first, entry_code[a], second, entry_code[b]));
    endtask

    task automatic async_reset();
        logic [15:0] result;
        int          a;
        int          b;

        open_case("async_reset");
        a = find("reset_run");
        b = find("reset_after");

        // in the integrator reset cycle
        launch(a);
        tick();
        start = 1'b0;
        check(integrator_reset === 1'b1 && busy === 1'b1, $sformatf("before reset: %s", outputs()));
        pull_reset("reset in the reset cycle");
        repeat (2) tick();
        expect_reset_values("held in reset");
        rst_n = 1'b1;
        idle(2);

        // in the middle of a conversion
        launch(a);
        tick();
        start = 1'b0;
        repeat (20) tick();
        check(busy === 1'b1 && dac_code === 6'(entry_offset[a]), $sformatf("before reset: %s", outputs()));
        pull_reset("reset mid-conversion");
        tick();
        rst_n = 1'b1;
        idle(2);

        convert(b, 1'b0, result);
        idle(2);
        close_case($sformatf("resets=2 code_after=%0d expected=%0d", result, entry_code[b]));
    endtask

    // Saturated means every bit after y(1) is one: y(1) is held at zero
    // through the reset window, so the top code is N(N+3)/2 - (N + 1).
    task automatic over_range();
        logic [15:0] over;
        logic [15:0] after;
        int          a;
        int          b;
        int          cycles;
        int          saturated;

        open_case("over_range");
        a         = find("over");
        b         = find("over_after");
        cycles    = entry_cycles[a];
        saturated = cycles * (cycles + 3) / 2 - (cycles + 1);
        check(entry_code[a] == saturated,
              $sformatf("the loop gives %0d at %0.3f pF, short of saturation", entry_code[a],
                        entry_sensor[a] * 1.0e12));
        convert(a, 1'b0, over);
        idle(2);
        convert(b, 1'b0, after);
        idle(2);
        close_case($sformatf("code=%0d saturated=%0d full_scale=%0d next=%0d expected_next=%0d",
                             over, saturated, cycles * (cycles + 3) / 2, after, entry_code[b]));
    endtask

    // Counted rather than walked: edges from the accepted start to valid,
    // and the width of each pulse, over a window past the conversion.
    task automatic measure(input int index, output int length, output int resets, output int busy_ticks,
                           output int valid_ticks);
        int cycles;
        int mark;
        int valid_edge;

        cycles      = entry_cycles[index];
        length      = -1;
        resets      = 0;
        busy_ticks  = 0;
        valid_ticks = 0;
        valid_edge  = -1;
        launch(index);
        mark = edges;

        for (int j = 1; j <= cycles + 8; j++) begin
            tick();
            if (j == 1)
                start = 1'b0;
            if (integrator_reset === 1'b1) begin
                resets++;
                check(j == 1, $sformatf("%s: integrator_reset high on cycle %0d", entry_name[index], j));
            end
            if (busy === 1'b1) begin
                busy_ticks++;
                check(valid_edge < 0, $sformatf("%s: busy high after valid", entry_name[index]));
            end
            if (valid === 1'b1) begin
                valid_ticks++;
                if (valid_edge < 0)
                    valid_edge = edges;
            end
        end
        if (valid_edge >= 0)
            length = valid_edge - mark - 1;

        check(length == cycles + 1 && resets == 1 && busy_ticks == cycles + 1 && valid_ticks == 1,
              $sformatf("%s: length %0d, integrator_reset %0d, busy %0d, valid %0d cycles", entry_name[index],
                        length, resets, busy_ticks, valid_ticks));
        check(code === 16'(entry_code[index]),
              $sformatf("%s: code %0d, expected %0d", entry_name[index], code, entry_code[index]));
    endtask

    task automatic timing();
        int length      [2];
        int resets      [2];
        int busy_ticks  [2];
        int valid_ticks [2];

        open_case("timing");
        measure(find("timing_64"), length[0], resets[0], busy_ticks[0], valid_ticks[0]);
        measure(find("timing_256"), length[1], resets[1], busy_ticks[1], valid_ticks[1]);
        close_case($sformatf("length=%0d,%0d reset_cycles=%0d,%0d busy_cycles=%0d,%0d valid_cycles=%0d,%0d",
                             length[0], length[1], resets[0], resets[1], busy_ticks[0], busy_ticks[1],
                             valid_ticks[0], valid_ticks[1]));
    endtask

    // ------------------------------------------------------------------ run
    initial begin
        read_entries();

        repeat (2) tick();
        rst_n = 1'b1;
        repeat (2) tick();

        known_answers();
        back_to_back();
        held_start();
        start_while_busy();
        osr_change();
        offset_change();
        async_reset();
        over_range();
        timing();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
