* ==============================================================================
* channel_bench.spice  supplies, sensor, guard and clock of channel decks
* ==============================================================================
* Needs the parameters csensor and period from the deck.

* ------------------------------------------------------------------ supplies
* The channel has no reliable DC operating point, so the transient starts
* with every node at zero (uic) and every source ramps up together over
* 20 ns. VCM and VSHIELD sit behind 1 ohm, so their 100 nF reservoirs
* follow within 100 ns.
Vdda   VDDA    0 PWL(0 0 20n {vdd})
Vddl   VDDL    0 PWL(0 0 20n {vddl})
Vcm    vcm_src 0 PWL(0 0 20n {vdd/2})
Rcm    vcm_src VCM 1
Ccm    VCM 0 100n
Vshld  vsh_src 0 PWL(0 0 20n {vdd/2})
Rshld  vsh_src VSHIELD 1
Cshld  VSHIELD 0 100n

* ------------------------------------------------------------------ sensor and guard
Rtrace SENSE SNS 1k
Csense SNS 0 {csensor}
Cguard SHIELD 0 30p

* ------------------------------------------------------------------ clock, 1.2 V through 100 ohm
Vclk   clk_src 0 PULSE(0 {vddl} 0 1n 1n {period/2-1n} {period})
Rclk   clk_src CLK 100
