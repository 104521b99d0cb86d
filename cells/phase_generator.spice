* ==============================================================================
* phase_generator.spice  Non-overlapping switch phases for the channel
* ==============================================================================

* ------------------------------------------------------------------------------
* Driver pair: true and complement output from one level shifter
* ------------------------------------------------------------------------------
.subckt phase_driver IN OUT OUTB VDDA VSS
XMN1 b    IN VSS  VSS  sg13_hv_nmos w=1u  l=0.45u        ; about 20 fF on the shifter node
XMP1 b    IN VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u                ; pmos 2.5 times the nmos for equal edges
XMN2 c    b  VSS  VSS  sg13_hv_nmos w=1u  l=0.45u                ; as XMN1
XMP2 c    b  VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u                ; as XMP1
XMN3 OUT  b  VSS  VSS  sg13_hv_nmos w=8u  l=0.45u ng=2   ; 2 pF in under 3 ns
XMP3 OUT  b  VDDA VDDA sg13_hv_pmos w=20u l=0.4u  ng=4           ; pmos 2.5 times the nmos for equal edges
XMN4 OUTB c  VSS  VSS  sg13_hv_nmos w=8u  l=0.45u ng=2           ; as XMN3
XMP4 OUTB c  VDDA VDDA sg13_hv_pmos w=20u l=0.4u  ng=4           ; as XMP3
.ends phase_driver

* ------------------------------------------------------------------------------
* Clock delays, one rppd-MIM section a tap
* ------------------------------------------------------------------------------
* TAP9 sets how long the delayed phases outlast the early ones, TAP13 the
* latch edge and OUT the start of each phase. OUT minus TAP9 is the gap. Each
* tap switches once an edge, so the transient takes few steps here.
.subckt clock_delay IN TAP9 TAP13 OUT VDDL VSS
XRh    IN  rc_hold  VSS rppd w=0.5u l=77u                        ; 40k, shared value for all three taps
XRl    IN  rc_latch VSS rppd w=0.5u l=77u                        ; as XRh
XRo    IN  rc_late  VSS rppd w=0.5u l=77u                        ; as XRh
XCh    rc_hold  VSS cap_cmim w=9.3u  l=9.3u                      ; 0.13 pF, 3.6 ns to the inverter threshold
XCl    rc_latch VSS cap_cmim w=11.2u l=11.2u                     ; 0.19 pF, 5.2 ns
XCo    rc_late  VSS cap_cmim w=17.5u l=17.5u                     ; 0.46 pF, 12.8 ns, gap of about 9 ns
Xih    hold_b   rc_hold  VDDL VSS sg13g2_inv_1
Xil    latch_b  rc_latch VDDL VSS sg13g2_inv_1
Xio    late_b   rc_late  VDDL VSS sg13g2_inv_1
Xoh    TAP9     hold_b   VDDL VSS sg13g2_inv_1
Xol    TAP13    latch_b  VDDL VSS sg13g2_inv_1
Xoo    OUT      late_b   VDDL VSS sg13g2_inv_1
.ends clock_delay

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------
.subckt phase_generator CLK RESET_LV P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH RESET RESETB VDDA VDDL VSS

* clock buffer
Xclkb     clkb      CLK        VDDL VSS sg13g2_inv_1
Xclki     clki      clkb       VDDL VSS sg13g2_inv_1
Xdelay    clki clk_hold clk_latch clk_late VDDL VSS clock_delay

* The phases are decoded from the clock and its delayed copies without
* feedback, so the operating point has no loop to resolve.
Xp1       p1_lv     clki     clk_late VDDL VSS sg13g2_and2_1
Xp1d      p1d_lv    clk_hold clk_late VDDL VSS sg13g2_and2_1
Xp2       p2_lv     clki     clk_late VDDL VSS sg13g2_nor2_1
Xp2d      p2d_lv    clk_hold clk_late VDDL VSS sg13g2_nor2_1
Xlatch    latch_lv  clki     clk_latch VDDL VSS sg13g2_and2_1

* reset retiming, transparent while CLK is low
Xretime   reset_held RESET_LV clkb VDDL VSS sg13g2_dlhq_1

* level shifters
Xshift1   p1_lv     p1_hv    p1_hvb    VDDA VDDL VSS level_shifter
Xshift1d  p1d_lv    p1d_hv   p1d_hvb   VDDA VDDL VSS level_shifter
Xshift2   p2_lv     p2_hv    p2_hvb    VDDA VDDL VSS level_shifter
Xshift2d  p2d_lv    p2d_hv   p2d_hvb   VDDA VDDL VSS level_shifter
Xshiftl   latch_lv  latch_hv latch_hvb VDDA VDDL VSS level_shifter
Xshiftr   reset_held reset_hv reset_hvb VDDA VDDL VSS level_shifter

* switch drivers
Xdrive1   p1_hv   P1  P1B  VDDA VSS phase_driver
Xdrive1d  p1d_hv  P1D P1DB VDDA VSS phase_driver
Xdrive2   p2_hv   P2  P2B  VDDA VSS phase_driver
Xdrive2d  p2d_hv  P2D P2DB VDDA VSS phase_driver

* reset driver
XMNr1 reset_b reset_hv VSS  VSS  sg13_hv_nmos w=1u  l=0.45u      ; predriver, about 20 fF on the shifter node
XMPr1 reset_b reset_hv VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u      ; as XMP1
XMNr2 reset_c reset_b  VSS  VSS  sg13_hv_nmos w=1u  l=0.45u      ; as XMN1
XMPr2 reset_c reset_b  VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u      ; as XMP1
XMNr3 RESET   reset_b  VSS  VSS  sg13_hv_nmos w=4u  l=0.45u        ; 1 pF in under 3 ns
XMPr3 RESET   reset_b  VDDA VDDA sg13_hv_pmos w=10u l=0.4u  ng=2 ; pmos 2.5 times the nmos for equal edges
XMNr4 RESETB  reset_c  VSS  VSS  sg13_hv_nmos w=4u  l=0.45u      ; as XMNr3
XMPr4 RESETB  reset_c  VDDA VDDA sg13_hv_pmos w=10u l=0.4u  ng=2 ; as XMPr3

* latch driver
XMNl1 latch_b latch_hv VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u     ; predriver for the 0.2 pF latch clock
XMPl1 latch_b latch_hv VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u      ; pmos 2.5 times the nmos for equal edges
XMNl2 LATCH   latch_b  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u       ; 0.2 pF
XMPl2 LATCH   latch_b  VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u      ; as XMP1

.ends phase_generator
