* ==============================================================================
* channel_bench.spice  supplies, sensor, guard and clock of channel decks
* ==============================================================================
* Needs the parameters csensor and period from the deck.

* ------------------------------------------------------------------ supplies
* The channel has no reliable DC operating point, so the transient starts
* with every node at zero (uic) and every source ramps up together over
* 20 ns. VSHIELD sits behind 1 ohm, so its 100 nF reservoir follows within
* 100 ns. VCM sits behind the 5 ohm that its pin allows. Its reservoir is
* filled through 0.1 ohm over the first 0.5 us, because 5 ohm and 100 nF
* would still be 11 % short when the first conversion starts.
Vdda   VDDA    0 PWL(0 0 20n {vdd})
Vddl   VDDL    0 PWL(0 0 20n {vddl})
Vcm    vcm_src 0 PWL(0 0 20n {vdd/2})
Rcm    vcm_src VCM 5
Ccm    VCM 0 100n
Scmf   vcm_src VCM vcm_fill 0 vcm_fill_switch
Vcmf   vcm_fill 0 PWL(0 1 0.5u 1 0.51u 0)
.model vcm_fill_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
Vshld  vsh_src 0 PWL(0 0 20n {vdd/2})
Rshld  vsh_src VSHIELD 1
Cshld  VSHIELD 0 100n

* ------------------------------------------------------------------ sensor and guard
Rtrace SENSE SNS 1k
Csense SNS 0 {csensor}
Cguard SHIELD 0 30p

* ------------------------------------------------------------------ clock, 1.2 V through 100 ohm
* benches/settling.sp writes this pulse again as a PWL to hold its measured
* p2, so a change of edges or duty belongs in both.
Vclk   clk_src 0 PULSE(0 {vddl} 0 1n 1n {period/2-1n} {period})
Rclk   clk_src CLK 100
