* ==============================================================================
* dac_array.spice  offset DAC and reference capacitor, four-switch cells
* ==============================================================================

.subckt dac_array SUM VCM OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 BIT
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDDA VDDL VSS

* offset code to VDDA
Xshift0 OFFSET0 ON0 OFF0 VDDA VDDL VSS level_shifter
Xshift1 OFFSET1 ON1 OFF1 VDDA VDDL VSS level_shifter
Xshift2 OFFSET2 ON2 OFF2 VDDA VDDL VSS level_shifter
Xshift3 OFFSET3 ON3 OFF3 VDDA VDDL VSS level_shifter
Xshift4 OFFSET4 ON4 OFF4 VDDA VDDL VSS level_shifter
Xshift5 OFFSET5 ON5 OFF5 VDDA VDDL VSS level_shifter

* shared top plate
* Every top plate sits at VCM in p1 and at SUM in p2, so it never swings and
* its junctions carry no charge. One switch pair serves all seven capacitors.
XMtv  TOP P1  VCM VSS  sg13_hv_nmos w=40u  l=0.45u ng=8       ; restores the whole array in p1, mid-rail at ss and -40 C
XMtvp TOP P1B VCM VDDA sg13_hv_pmos w=80u  l=0.4u  ng=16       ; pmos half of the gate, twice the nmos width
XMts  TOP P2  SUM VSS  sg13_hv_nmos w=80u  l=0.45u ng=16      ; about 75 ohm with the pmos, 4 mA peak at code 63
XMtsp TOP P2B SUM VDDA sg13_hv_pmos w=160u l=0.4u  ng=32      ; pmos half of the gate, twice the nmos width
Cwtop TOP VSS 0.5p                                             ; estimated array top-plate wiring
Cwsum SUM VSS 0.3p                                             ; estimated wire to the summing node

* bit 0, 1 unit
XC0_00 TOP BOT0 cap_cmim w=14.33u l=14.33u                  ; 0.310 pF unit, about 0.31 pF asked

* bit 1, 2 units
XC1_00 TOP BOT1 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC1_01 TOP BOT1 cap_cmim w=14.33u l=14.33u                       ; as XC0_00

* bit 2, 4 units
XC2_00 TOP BOT2 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC2_01 TOP BOT2 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC2_02 TOP BOT2 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC2_03 TOP BOT2 cap_cmim w=14.33u l=14.33u                       ; as XC0_00

* bit 3, 8 units
XC3_00 TOP BOT3 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC3_01 TOP BOT3 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC3_02 TOP BOT3 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC3_03 TOP BOT3 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC3_04 TOP BOT3 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC3_05 TOP BOT3 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC3_06 TOP BOT3 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC3_07 TOP BOT3 cap_cmim w=14.33u l=14.33u                       ; as XC0_00

* bit 4, 16 units
XC4_00 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_01 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_02 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_03 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_04 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_05 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_06 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_07 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_08 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_09 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_10 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_11 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_12 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_13 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_14 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC4_15 TOP BOT4 cap_cmim w=14.33u l=14.33u                       ; as XC0_00

* bit 5, 32 units
XC5_00 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_01 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_02 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_03 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_04 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_05 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_06 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_07 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_08 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_09 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_10 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_11 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_12 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_13 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_14 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_15 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_16 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_17 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_18 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_19 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_20 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_21 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_22 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_23 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_24 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_25 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_26 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_27 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_28 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_29 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_30 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
XC5_31 TOP BOT5 cap_cmim w=14.33u l=14.33u                       ; as XC0_00
* reference, 26 units (8.07 pF)
XCREF_00 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_01 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_02 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_03 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_04 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_05 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_06 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_07 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_08 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_09 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_10 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_11 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_12 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_13 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_14 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_15 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_16 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_17 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_18 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_19 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_20 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_21 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_22 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_23 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_24 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00
XCREF_25 TOP BOTREF cap_cmim w=14.33u l=14.33u                   ; as XC0_00

* bottom-plate parasitics, estimated at 1% of each capacitor
Cbp0   BOT0   VSS 3.1f
Cbp1   BOT1   VSS 6.2f
Cbp2   BOT2   VSS 12.4f
Cbp3   BOT3   VSS 24.8f
Cbp4   BOT4   VSS 49.6f
Cbp5   BOT5   VSS 99.3f
Cbpref BOTREF VSS 80.7f

* series resistors
* Each bottom plate moves through about 20 ns of RC at ss and -40 C with its
* switches, the sensor's own time constant there, so the on-chip charge does not
* reach SUM ahead of the sensor's. The resistors are 16 ns at typical because
* the kit's wcs corner and the mid-rail switches add about 30 % at the slow
* corner, and the array must settle to 0.1 mV within the 230 ns phase there.
XR0   BOT0   SW0   VSS rppd w=0.5u l=97.6u                   ; 49.7k with 0.31 pF
XR1   BOT1   SW1   VSS rppd w=0.5u l=48.8u                   ; 24.9k with 0.62 pF
XR2   BOT2   SW2   VSS rppd w=0.5u l=24u                     ; 12.3k with 1.24 pF
XR3   BOT3   SW3   VSS rppd w=1u   l=24u                     ; 6.24k with 2.48 pF
XR4   BOT4   SW4   VSS rppd w=1u   l=12u                     ; 3.15k with 4.97 pF
XR5   BOT5   SW5   VSS rppd w=2u   l=12u                     ; 1.59k with 9.93 pF
XRref BOTREF SWREF VSS rppd w=2u   l=14.8u                   ; 1.95k with 8.07 pF

* bottom-plate switches, offset bits
* An unused bit keeps its bottom plate at VCM in both phases. Switch widths
* follow the bit weight. The VCM gates are sized for ss, 3.0 V and -40 C,
* where a gate at mid-rail has the least drive. The idle hold is as wide as
* the p1 return because the top plate follows SUM in p2, and the dip of SUM
* pulls the idle bottom plate along, which must return within the phase.
XMv0  SW0 P1D  VCM VSS  sg13_hv_nmos w=2u  l=0.45u ng=2        ; p1 return to VCM
XMvp0 SW0 P1DB VCM VDDA sg13_hv_pmos w=4u  l=0.4u  ng=2        ; pmos half of the gate, twice the nmos width
XMi0  SW0 OFF0 VCM VSS  sg13_hv_nmos w=2u  l=0.45u ng=2        ; idle hold, as XMv0
XMip0 SW0 ON0  VCM VDDA sg13_hv_pmos w=4u  l=0.4u  ng=2        ; as XMvp0
XMg0  SW0 P2D  G0  VSS  sg13_hv_nmos w=1u  l=0.45u             ; series pair to VSS, scaled with the bit weight
XMe0  G0  ON0  VSS VSS  sg13_hv_nmos w=1u  l=0.45u               ; as XMg0

XMv1  SW1 P1D  VCM VSS  sg13_hv_nmos w=2u  l=0.45u ng=2        ; p1 return to VCM
XMvp1 SW1 P1DB VCM VDDA sg13_hv_pmos w=4u  l=0.4u  ng=2        ; as XMvp0
XMi1  SW1 OFF1 VCM VSS  sg13_hv_nmos w=2u  l=0.45u ng=2        ; idle hold, as XMv1
XMip1 SW1 ON1  VCM VDDA sg13_hv_pmos w=4u  l=0.4u  ng=2        ; as XMvp1
XMg1  SW1 P2D  G1  VSS  sg13_hv_nmos w=2u  l=0.45u             ; series pair to VSS, scaled with the bit weight
XMe1  G1  ON1  VSS VSS  sg13_hv_nmos w=2u  l=0.45u               ; as XMg1

XMv2  SW2 P1D  VCM VSS  sg13_hv_nmos w=4u  l=0.45u ng=2        ; p1 return to VCM
XMvp2 SW2 P1DB VCM VDDA sg13_hv_pmos w=8u  l=0.4u  ng=2        ; pmos half of the gate, twice the nmos width
XMi2  SW2 OFF2 VCM VSS  sg13_hv_nmos w=4u  l=0.45u ng=2        ; idle hold, as XMv2
XMip2 SW2 ON2  VCM VDDA sg13_hv_pmos w=8u  l=0.4u  ng=2        ; as XMvp2
XMg2  SW2 P2D  G2  VSS  sg13_hv_nmos w=4u  l=0.45u             ; series pair to VSS, scaled with the bit weight
XMe2  G2  ON2  VSS VSS  sg13_hv_nmos w=4u  l=0.45u               ; as XMg2

XMv3  SW3 P1D  VCM VSS  sg13_hv_nmos w=8u  l=0.45u ng=2        ; p1 return to VCM
XMvp3 SW3 P1DB VCM VDDA sg13_hv_pmos w=16u l=0.4u  ng=4        ; pmos half of the gate, twice the nmos width
XMi3  SW3 OFF3 VCM VSS  sg13_hv_nmos w=8u  l=0.45u ng=2        ; idle hold, as XMv3
XMip3 SW3 ON3  VCM VDDA sg13_hv_pmos w=16u l=0.4u  ng=4        ; as XMvp3
XMg3  SW3 P2D  G3  VSS  sg13_hv_nmos w=8u  l=0.45u ng=2        ; series pair to VSS, scaled with the bit weight
XMe3  G3  ON3  VSS VSS  sg13_hv_nmos w=8u  l=0.45u ng=2          ; as XMg3

XMv4  SW4 P1D  VCM VSS  sg13_hv_nmos w=16u l=0.45u ng=4        ; p1 return to VCM
XMvp4 SW4 P1DB VCM VDDA sg13_hv_pmos w=32u l=0.4u  ng=8        ; pmos half of the gate, twice the nmos width
XMi4  SW4 OFF4 VCM VSS  sg13_hv_nmos w=16u l=0.45u ng=4        ; idle hold, as XMv4
XMip4 SW4 ON4  VCM VDDA sg13_hv_pmos w=32u l=0.4u  ng=8        ; as XMvp4
XMg4  SW4 P2D  G4  VSS  sg13_hv_nmos w=15u l=0.45u ng=3        ; series pair to VSS, scaled with the bit weight
XMe4  G4  ON4  VSS VSS  sg13_hv_nmos w=15u l=0.45u ng=3          ; as XMg4

XMv5  SW5 P1D  VCM VSS  sg13_hv_nmos w=32u l=0.45u ng=8        ; p1 return to VCM
XMvp5 SW5 P1DB VCM VDDA sg13_hv_pmos w=64u l=0.4u  ng=16       ; pmos half of the gate, twice the nmos width
XMi5  SW5 OFF5 VCM VSS  sg13_hv_nmos w=32u l=0.45u ng=8        ; idle hold, as XMv5
XMip5 SW5 ON5  VCM VDDA sg13_hv_pmos w=64u l=0.4u  ng=16       ; as XMvp5
XMg5  SW5 P2D  G5  VSS  sg13_hv_nmos w=30u l=0.45u ng=6       ; two in series, 200 ohm against 1.99k
XMe5  G5  ON5  VSS VSS  sg13_hv_nmos w=30u l=0.45u ng=6          ; as XMg5

* bottom-plate switches, reference
* BIT = 1 takes the bottom plate to VSS, BIT = 0 to VDDA, both in p2 only.
XMvr  SWREF P1D  VCM   VSS  sg13_hv_nmos w=32u l=0.45u ng=8      ; as XMv5
XMvpr SWREF P1DB VCM   VDDA sg13_hv_pmos w=64u l=0.4u  ng=16      ; as XMvp5
XMgr  SWREF P2D  GREF  VSS  sg13_hv_nmos w=30u l=0.45u ng=6      ; as XMg5
XMer  GREF  BIT  VSS   VSS  sg13_hv_nmos w=30u l=0.45u ng=6      ; as XMg5
XMgpr SWREF P2DB HREF  VDDA sg13_hv_pmos w=60u l=0.4u  ng=12   ; pmos pair matched to the nmos pair's 200 ohm
XMepr HREF  BIT  VDDA  VDDA sg13_hv_pmos w=60u l=0.4u  ng=12     ; as XMgpr

Cwsw  SWREF VSS 50f                                            ; estimated switch-node wiring

.ends dac_array
