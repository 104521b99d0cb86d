* ==============================================================================
* channel.spice  jonquil-touch channel, analog blocks connected
* ==============================================================================

.subckt channel SENSE SHIELD VSHIELD VCM CLK RESET_LV
+ OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 BIT_LV VDDA VDDL VSS

Xphase CLK RESET_LV P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH RESET RESETB
+ VDDA VDDL VSS phase_generator

Xbias IBIAS1 IBIAS2 VDDA VSS bias

Xint1 SENSE SUM VCM_INT1 OUT1P OUT1N IBIAS1 VCM_INT1 CMS1 CMS1 P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RESET RESETB VDDA VSS integrator1

Xdac SUM VCM_DAC OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 BIT
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDDA VDDL VSS dac_array

Xint2 OUT1P OUT1N OUT2P OUT2N BIT BITB VCM_INT2 IBIAS2 X2P X2N X2P X2N CMS2 CMS2
+ P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RESET RESETB VDDA VSS integrator2

Xquant OUT2P OUT2N LATCH RESET BIT BITB BIT_LV VDDA VDDL VSS quantizer

Xshield SHIELD VSHIELD P1 P1B P2 P2B VDDA VSS shield

* estimated wiring between the blocks
* VCM reaches each block on its own TopMetal1 strap, 10 um wide and about
* 500 um long at 18 mOhm a square.
Rw_vcm1  VCM    VCM_INT1 0.9
Rw_vcmd  VCM    VCM_DAC  0.9
Rw_vcm2  VCM    VCM_INT2 0.9
Cw_p1    P1     VSS 0.3p
Cw_p1b   P1B    VSS 0.3p
Cw_p1d   P1D    VSS 0.3p
Cw_p1db  P1DB   VSS 0.3p
Cw_p2    P2     VSS 0.3p
Cw_p2b   P2B    VSS 0.3p
Cw_p2d   P2D    VSS 0.3p
Cw_p2db  P2DB   VSS 0.3p
Cw_rst   RESET  VSS 0.2p
Cw_rstb  RESETB VSS 0.2p
Cw_latch LATCH  VSS 0.05p
Cw_bit   BIT    VSS 0.2p
Cw_bitb  BITB   VSS 0.2p
Cw_out1p OUT1P  VSS 0.2p
Cw_out1n OUT1N  VSS 0.2p
Cw_out2p OUT2P  VSS 0.1p
Cw_out2n OUT2N  VSS 0.1p
Cw_bias1 IBIAS1 VSS 0.1p
Cw_bias2 IBIAS2 VSS 0.1p

.ends channel
