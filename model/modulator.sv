// =============================================================================
// modulator.sv  real-number model of the second-order CIFB modulator
// =============================================================================

`timescale 1ns / 1ps

module modulator (
    input  logic       clk,
    input  logic       integrator_reset,
    input  logic [5:0] dac_code,
    input  real        sensor,
    output logic       bit_out
);

    // ------------------------------------------------------------------ parameters
    // Every value comes from a plusarg, so one build serves every corner. The
    // defaults are the ideal loop of the plan at 3.3 V.
    localparam int GAIN_POINTS = 32;
    localparam int NOISE_PROCESSES = 24;

    real vdda       = 3.3;      // V
    real coff [6];              // F, offset bits 0 to 5
    real cref       = 8.0e-12;
    real cwtop      = 0.5e-12;  // top-plate wire of dac_array to VSS
    real ci1        = 40.0e-12;
    real cs2        = 1.25e-12;
    real ci2        = 2.0e-12;
    real cfb2       = 0.5e-12;

    real q_base_one  = 0.0;     // C a cycle, Cref to VSS, code 0, no sensor
    real q_base_zero = 0.0;     // C a cycle, Cref to VDDA, code 0, no sensor
    real q_bit [6];             // C a cycle, each offset bit beyond its ideal charge
    real q_reset    = 0.0;      // C, first cycle after reset only
    real q_pin      = 0.0;      // C a cycle with a sensor on the pin, beyond the open pin, at 0 pF
    real q_pin_slope = 0.0;     // C a cycle per F of sensor
    real q_pin_reset = 0.0;     // C, the same two in the first cycle after reset
    real q_pin_reset_slope = 0.0;
    real q_level    = 0.0;      // C a cycle per V of OUT1 at the start of p2, beyond the plate on SUM
    real vos1       = 0.0;      // V, ota1 offset in operation, CMFB acting
    real vos_reset  = 0.0;      // V, ota1 offset in reset, CMFB held
    real noise_reset = 0.0;     // V rms at SUM in reset, ota1 up to 1 MHz
    real sample_gain   = 0.0;   // share beyond one of OUT1 in what CS2 takes at the end of p1
    real sample_offset = 0.0;   // V, what CS2 takes at OUT1 = 0
    real sample_step   = 0.0;   // share of OUT1's step in the p2 before that CS2 also takes
    real settle1    = 0.0;      // share of a step still missing at the end of p2
    real settle2    = 0.0;
    real vq         = 0.0;      // V, quantizer offset referred to OUT2P - OUT2N

    int  gain1_count = 0;       // ota1 gain against OUT1P - VCM, piecewise linear
    real gain1_level [GAIN_POINTS];
    real gain1_value [GAIN_POINTS];
    real gain2      = 0.0;      // ota2 open-loop gain, 0 for infinite
    real swing1_low  = -1.0e3;  // V, OUT1P - VCM
    real swing1_high = 1.0e3;
    real swing2     = 1.0e3;    // V, |OUT2P - OUT2N|

    real noise_p1   = 0.0;      // C rms a cycle, sampling phase
    real noise_p2   = 0.0;      // C rms a cycle, integrating phase
    real noise_white = 0.0;     // V rms a cycle at SUM, ota1 up to 1 MHz
    int  noise_colours = 0;     // first-order processes at SUM, ota1 up to 1 MHz
    real noise_pole [NOISE_PROCESSES];
    real noise_drive [NOISE_PROCESSES];
    int  seed       = 1;

    // ------------------------------------------------------------------ state
    real charge1;               // charge on CI1, SUM side
    real out1;                  // OUT1P - VCM
    real out1_before;           // the same a cycle earlier
    real out2;                  // OUT2P - OUT2N
    real ota_noise;             // V, ota1 noise at SUM this cycle
    real noise_state [NOISE_PROCESSES];
    logic first;

    function automatic real read_real(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%e"}, value))
            return value;
        return fallback;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // 1/A of ota1 at an output level; with no curve given the gain is infinite
    function automatic real inverse_gain1(input real level);
        int k;
        if (gain1_count == 0)
            return 0.0;
        if (level <= gain1_level[0])
            return 1.0 / gain1_value[0];
        for (k = 1; k < gain1_count; k++)
            if (level <= gain1_level[k])
                return 1.0 / (gain1_value[k-1] + (gain1_value[k] - gain1_value[k-1])
                              * (level - gain1_level[k-1]) / (gain1_level[k] - gain1_level[k-1]));
        return 1.0 / gain1_value[gain1_count-1];
    endfunction

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    initial begin
        int k;
        real unit;

        vdda = read_real("vdda", vdda);
        unit = read_real("coff_unit", 0.3125e-12);
        for (k = 0; k < 6; k++) begin
            coff[k]  = read_real($sformatf("coff%0d", k), unit * (1 << k));
            q_bit[k] = read_real($sformatf("q_bit%0d", k), 0.0);
        end
        cref        = read_real("cref", cref);
        cwtop       = read_real("cwtop", cwtop);
        ci1         = read_real("ci1", ci1);
        cs2         = read_real("cs2", cs2);
        ci2         = read_real("ci2", ci2);
        cfb2        = read_real("cfb2", cfb2);
        q_base_one  = read_real("q_base_one", q_base_one);
        q_base_zero = read_real("q_base_zero", q_base_zero);
        q_reset     = read_real("q_reset", q_reset);
        q_pin       = read_real("q_pin", q_pin);
        q_pin_slope = read_real("q_pin_slope", q_pin_slope);
        q_pin_reset = read_real("q_pin_reset", q_pin_reset);
        q_pin_reset_slope = read_real("q_pin_reset_slope", q_pin_reset_slope);
        q_level     = read_real("q_level", q_level);
        vos1        = read_real("vos1", vos1);
        vos_reset   = read_real("vos_reset", vos_reset);
        sample_gain   = read_real("sample_gain", sample_gain);
        sample_offset = read_real("sample_offset", sample_offset);
        sample_step   = read_real("sample_step", sample_step);
        settle1     = read_real("settle1", settle1);
        settle2     = read_real("settle2", settle2);
        vq          = read_real("vq", vq);
        gain2       = read_real("gain2", gain2);
        swing1_low  = read_real("swing1_low", swing1_low);
        swing1_high = read_real("swing1_high", swing1_high);
        swing2      = read_real("swing2", swing2);
        noise_p1    = read_real("noise_p1", noise_p1);
        noise_p2    = read_real("noise_p2", noise_p2);
        noise_white = read_real("noise_white", noise_white);
        noise_reset = read_real("noise_reset", noise_reset);
        void'($value$plusargs("seed=%d", seed));

        noise_colours = int'(read_real("noise_colours", 0.0));
        if (noise_colours > NOISE_PROCESSES)
            $fatal(1, "modulator: more than %0d noise processes", NOISE_PROCESSES);
        for (k = 0; k < noise_colours; k++) begin
            noise_pole[k]  = read_real($sformatf("noise_pole%0d", k), 0.0);
            noise_drive[k] = read_real($sformatf("noise_drive%0d", k), 0.0);
            if (noise_pole[k] < 0.0 || noise_pole[k] >= 1.0)
                $fatal(1, "modulator: noise pole %0d is %g, outside 0 to 1", k, noise_pole[k]);
        end

        gain1_count = int'(read_real("gain1_count", 0.0));
        if (gain1_count > GAIN_POINTS)
            $fatal(1, "modulator: more than %0d gain points", GAIN_POINTS);
        for (k = 0; k < gain1_count; k++) begin
            gain1_level[k] = read_real($sformatf("gain1_level%0d", k), 0.0);
            gain1_value[k] = read_real($sformatf("gain1_value%0d", k), 0.0);
        end

        charge1 = 0.0;
        out1    = 0.0;
        out1_before = 0.0;
        out2    = 0.0;
        ota_noise = 0.0;
        for (k = 0; k < NOISE_PROCESSES; k++)
            noise_state[k] = 0.0;
        first   = 1'b1;
        bit_out = 1'b0;
    end

    // ------------------------------------------------------------------ one cycle
    // The edge that opens cycle k latches y(k) from OUT2 and runs the cycle's
    // p1 and p2. The controller takes y(k) on the next edge. During the reset
    // window the integrators are shorted and the quantizer is held at 0, so
    // the cycle after it uses y(1) = 0.
    always @(posedge clk) begin
        real y;
        real step2;
        real held;
        real offset_capacitance;
        real idle_capacitance;
        real q_sensor;
        real q_offset;
        real q_idle;
        real q_reference;
        real fixed;
        real sum;
        real leak;
        real target;
        real vcm;
        int  k;

        vcm = vdda / 2.0;

        // ota1 noise at SUM
        // Each reset draws the processes afresh at their spread at rest, so
        // conversions stay independent in any order of the list, and flicker
        // slower than the whole list still counts.
        ota_noise = noise_white * gaussian();
        for (k = 0; k < noise_colours; k++) begin
            if (integrator_reset)
                noise_state[k] = noise_drive[k] / $sqrt(1.0 - noise_pole[k] * noise_pole[k]) * gaussian();
            else
                noise_state[k] = noise_pole[k] * noise_state[k] + noise_drive[k] * gaussian();
            ota_noise += noise_state[k];
        end

        // In reset CMSENSE sits on VREF, whose noise then reaches SUM as well,
        // so the level held after reset takes the reset copy's noise.
        if (integrator_reset) begin
            charge1 = 0.0;
            out2    = 0.0;
            out1    = vos_reset + noise_reset * gaussian();
            out1_before = out1;
            first   = 1'b1;
        end

        // quantizer
        bit_out <= first ? 1'b0 : (out2 > vq);
        y = (first || out2 <= vq) ? -1.0 : 1.0;

        // second integrator: CS2 samples OUT1 in p1, dumps with CFB2 in p2;
        // half of OUT1P - OUT1N at the end of p1 is not quite OUT1
        held  = sample_offset + (1.0 + sample_gain) * out1 + sample_step * (out1 - out1_before);
        step2 = (-2.0 * cs2 * held - y * cfb2 * vdda) / ci2;
        out2  = out2 + step2 * (1.0 - settle2);
        if (gain2 > 0.0)
            out2 = out2 / (1.0 + (cs2 + cfb2) / (ci2 * gain2));
        out2  = clip(out2, -swing2, swing2);

        // first integrator: charge into SUM at the virtual ground of p2
        out1_before = out1;
        offset_capacitance = 0.0;
        idle_capacitance   = cwtop;
        fixed = y > 0.0 ? q_base_one : q_base_zero;
        for (k = 0; k < 6; k++)
            if (dac_code[k]) begin
                offset_capacitance += coff[k];
                fixed += q_bit[k];
            end
            else
                idle_capacitance += coff[k];
        if (first)
            fixed += q_reset;                                                   // charge.sp
        // The pin's charge is read with 5 and 15 pF on SENSE and carried on
        // straight outside them, where no bench reads it.
        fixed += first ? q_pin_reset + q_pin_reset_slope * sensor               // charge_sensor.sp at 15 pF
                       : q_pin + q_pin_slope * sensor;                          // and at 5 pF
        fixed += q_level * out1;                                                // charge.sp
        fixed += noise_p1 * gaussian() + noise_p2 * gaussian();                 // integrator1_noise.sp
        first = 1'b0;

        // SUM settles at VCM + offset - OUT1/A, which takes charge back from
        // the whole top plate, idle bits and wire included, since their
        // bottoms stay at VCM and VSS while the plate moves from VCM to SUM.
        // A few passes find the level and the gain. The measured constant
        // charges already hold their own settling.
        target = charge1;
        leak   = 0.0;
        for (k = 0; k < 4; k++) begin
            leak = inverse_gain1(out1);
            sum  = vcm + vos1 + ota_noise - out1 * leak;

            // capacitor charges at this SUM                                   checked on
            q_sensor    = sensor * (vdda - sum);                                // charge_sensor.sp
            q_offset    = -offset_capacitance * sum;                            // charge.sp
            q_idle      = -idle_capacitance * (sum - vcm);                      // charge.sp
            q_reference = y > 0.0 ? -cref * sum : cref * (vdda - sum);          // charge.sp

            target = charge1 + (1.0 - settle1) * (q_sensor + q_offset + q_idle + q_reference) + fixed;
            out1 = (vos1 + ota_noise - target / ci1) / (1.0 + leak);
        end
        charge1 = target;

        // clipping at the measured swing loses the excess charge
        if (out1 < swing1_low || out1 > swing1_high) begin
            out1    = clip(out1, swing1_low, swing1_high);
            charge1 = ci1 * (vos1 + ota_noise - out1 * (1.0 + leak));
        end
    end

endmodule
