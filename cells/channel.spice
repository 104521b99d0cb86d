* ==============================================================================
* channel.spice  jonquil-touch channel, analog blocks connected
* ==============================================================================

.subckt channel SENSE SHIELD VSHIELD VCM CLK RESET_LV
+ OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 BIT_LV VDDA VDDL VSS

Xphase CLK RESET_LV P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH RESET RESETB
+ VDDA VDDL VSS phase_generator

Xbias IBIAS1 IBIAS2 VDDA VSS bias

Xint1 SENSE SUM VCM OUT1P OUT1N IBIAS1 P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RESET RESETB VDDA VSS integrator1

Xdac SUM VCM OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 BIT
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDDA VDDL VSS dac_array

Xint2 OUT1P OUT1N OUT2P OUT2N BIT BITB VCM IBIAS2 P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RESET RESETB VDDA VSS integrator2

Xquant OUT2P OUT2N LATCH RESET BIT BITB BIT_LV VDDA VDDL VSS quantizer

Xshield SHIELD VSHIELD P1 P1B P2 P2B VDDA VSS shield

.ends channel
