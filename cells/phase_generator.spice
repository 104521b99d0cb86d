* ==============================================================================
* phase_generator.spice  Non-overlapping switch phases for the channel
* ==============================================================================

* ------------------------------------------------------------------------------
* Driver pair: true and complement output from one level shifter
* ------------------------------------------------------------------------------
.subckt phase_driver IN OUT OUTB VDDA VSS
XMN1 b    IN VSS  VSS  sg13_hv_nmos w=1u  l=0.45u        ; about 20 fF on the shifter node
XMP1 b    IN VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u
XMN2 c    b  VSS  VSS  sg13_hv_nmos w=1u  l=0.45u
XMP2 c    b  VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u
XMN3 OUT  b  VSS  VSS  sg13_hv_nmos w=8u  l=0.45u ng=2   ; 2 pF in under 3 ns
XMP3 OUT  b  VDDA VDDA sg13_hv_pmos w=20u l=0.4u  ng=4
XMN4 OUTB c  VSS  VSS  sg13_hv_nmos w=8u  l=0.45u ng=2
XMP4 OUTB c  VDDA VDDA sg13_hv_pmos w=20u l=0.4u  ng=4
.ends phase_driver

* ------------------------------------------------------------------------------
* Clock delay line of sg13g2_dlygate4sd3_1, about 0.4 ns a stage at typical
* ------------------------------------------------------------------------------
* TAP9 sets how long the delayed phases outlast the early ones, TAP13 the
* latch edge and OUT the start of each phase. OUT minus TAP9 is the gap.
.subckt clock_delay IN TAP9 TAP13 OUT VDDL VSS
Xstage1  n1    IN    VDDL VSS sg13g2_dlygate4sd3_1
Xstage2  n2    n1    VDDL VSS sg13g2_dlygate4sd3_1
Xstage3  n3    n2    VDDL VSS sg13g2_dlygate4sd3_1
Xstage4  n4    n3    VDDL VSS sg13g2_dlygate4sd3_1
Xstage5  n5    n4    VDDL VSS sg13g2_dlygate4sd3_1
Xstage6  n6    n5    VDDL VSS sg13g2_dlygate4sd3_1
Xstage7  n7    n6    VDDL VSS sg13g2_dlygate4sd3_1
Xstage8  n8    n7    VDDL VSS sg13g2_dlygate4sd3_1
Xstage9  TAP9  n8    VDDL VSS sg13g2_dlygate4sd3_1
Xstage10 n10   TAP9  VDDL VSS sg13g2_dlygate4sd3_1
Xstage11 n11   n10   VDDL VSS sg13g2_dlygate4sd3_1
Xstage12 n12   n11   VDDL VSS sg13g2_dlygate4sd3_1
Xstage13 TAP13 n12   VDDL VSS sg13g2_dlygate4sd3_1
Xstage14 n14   TAP13 VDDL VSS sg13g2_dlygate4sd3_1
Xstage15 n15   n14   VDDL VSS sg13g2_dlygate4sd3_1
Xstage16 n16   n15   VDDL VSS sg13g2_dlygate4sd3_1
Xstage17 n17   n16   VDDL VSS sg13g2_dlygate4sd3_1
Xstage18 n18   n17   VDDL VSS sg13g2_dlygate4sd3_1
Xstage19 n19   n18   VDDL VSS sg13g2_dlygate4sd3_1
Xstage20 n20   n19   VDDL VSS sg13g2_dlygate4sd3_1
Xstage21 n21   n20   VDDL VSS sg13g2_dlygate4sd3_1
Xstage22 n22   n21   VDDL VSS sg13g2_dlygate4sd3_1
Xstage23 n23   n22   VDDL VSS sg13g2_dlygate4sd3_1
Xstage24 n24   n23   VDDL VSS sg13g2_dlygate4sd3_1
Xstage25 n25   n24   VDDL VSS sg13g2_dlygate4sd3_1
Xstage26 n26   n25   VDDL VSS sg13g2_dlygate4sd3_1
Xstage27 n27   n26   VDDL VSS sg13g2_dlygate4sd3_1
Xstage28 n28   n27   VDDL VSS sg13g2_dlygate4sd3_1
Xstage29 OUT   n28   VDDL VSS sg13g2_dlygate4sd3_1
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
XMNr1 reset_b reset_hv VSS  VSS  sg13_hv_nmos w=1u  l=0.45u
XMPr1 reset_b reset_hv VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u
XMNr2 reset_c reset_b  VSS  VSS  sg13_hv_nmos w=1u  l=0.45u
XMPr2 reset_c reset_b  VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u
XMNr3 RESET   reset_b  VSS  VSS  sg13_hv_nmos w=4u  l=0.45u        ; 1 pF in under 3 ns
XMPr3 RESET   reset_b  VDDA VDDA sg13_hv_pmos w=10u l=0.4u  ng=2
XMNr4 RESETB  reset_c  VSS  VSS  sg13_hv_nmos w=4u  l=0.45u
XMPr4 RESETB  reset_c  VDDA VDDA sg13_hv_pmos w=10u l=0.4u  ng=2

* latch driver
XMNl1 latch_b latch_hv VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
XMPl1 latch_b latch_hv VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u
XMNl2 LATCH   latch_b  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u       ; 0.2 pF
XMPl2 LATCH   latch_b  VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u

.ends phase_generator
