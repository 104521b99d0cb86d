jonquil-touch charge per cycle into SUM, no sensor
* ==============================================================================
* charge.sp  constant charges per cycle of integrator1 and dac_array
* ==============================================================================

* The model takes the charge that the switches, junctions and ota1's offset
* add to every cycle from this deck. The sensor pin carries only its
* switches, and BIT and the offset code step through the table below, one
* row a cycle, so each p2 adds one known set of capacitors. The charge on
* CI1 at the end of each p2 is read as CI1 (V(SUM) - V(OUT1P)).
* OUT1P and OUT1N are read again at the end of each p1, where CS2 leaves
* them, for the level that integrator2 takes from ota1 (held_parameters in
* jonquil/model.py).
*
*   cycle  code  bit  note
*   1      0     0    first cycle after reset
*   2      0     1    p2 six times longer, settled reference for cycle 4
*   3      0     0
*   4      0     1
*   5      15    0    bits 0 to 3, first cycle
*   6      15    0    bits 0 to 3
*   7      0     1    first cycle with the bits off
*   8      16    0    bit 4, first cycle
*   9      16    0    bit 4
*   10     0     1    first cycle with the bit off
*   11     32    0    bit 5, first cycle
*   12     32    0    bit 5
*   13     0     0    first cycle with the bit off
*   14     0     1
*   15     0     0
*   16     0     0    OUT1 towards -0.9 V
*   17     0     0
*   18     0     1
*   19     15    1    OUT1 towards +0.9 V
*   20     15    1
*   21     15    1
*
* The offset code is static through a conversion, so each code is read in
* its second cycle. A switch-pair node of a bit that has just changed holds
* the old level into the next p2 and moves its charge (failure 38).
*
* OUT1P stays within VCM +/- 0.5 V up to cycle 15, where the charges are
* read. Cycles 16 to 21 take it to about -0.9 V and +0.9 V, the span of the
* INL sweeps, for the held readings alone.

* ------------------------------------------------------------------ supplies
Vdda   VDDA    0 PWL(0 0 20n {vdd})
Vddl   VDDL    0 PWL(0 0 20n {vddl})
Vcm    vcm_src 0 PWL(0 0 20n {vdd/2})
Rcm    vcm_src VCM 1
Ccm    VCM 0 100n

* ------------------------------------------------------------------ clock, 1.2 V through 100 ohm
* Cycle 2 opens at 2.5 us and its low half lasts 1.5 us. From 4.25 us the
* last period repeats.
Vclk   clk_src 0 PWL(0 0 1n {vddl} 250n {vddl} 251n 0 500n 0 501n {vddl} 750n {vddl} 751n 0
+                    1000n 0 1001n {vddl} 1250n {vddl} 1251n 0 1500n 0 1501n {vddl} 1750n {vddl} 1751n 0
+                    2000n 0 2001n {vddl} 2250n {vddl} 2251n 0 2500n 0 2501n {vddl} 2750n {vddl} 2751n 0
+                    4250n 0 4251n {vddl} 4500n {vddl} 4501n 0 4750n 0) r=4250n
Rclk   clk_src CLK 100

* ------------------------------------------------------------------ reset, bit and offset code
* Each changes 20 ns into p1, as the controller and the quantizer do.
Vrst   rst_src 0 PWL(0 0 1520n 0 1521n {vddl} 2020n {vddl} 2021n 0)
Rrst   rst_src RESET_LV 100
Vbit   BIT     0 PWL(0 0 2520n 0 2521n {vdd} 4270n {vdd} 4271n 0 4770n 0 4771n {vdd} 5270n {vdd} 5271n 0
+                    6270n 0 6271n {vdd} 6770n {vdd} 6771n 0 7770n 0 7771n {vdd} 8270n {vdd} 8271n 0
+                    9770n 0 9771n {vdd} 10270n {vdd} 10271n 0 11770n 0 11771n {vdd})
Vlow   low_src 0 PWL(0 0 5270n 0 5271n {vddl} 6270n {vddl} 6271n 0 12270n 0 12271n {vddl})
Vb4    OFFSET4 0 PWL(0 0 6770n 0 6771n {vddl} 7770n {vddl} 7771n 0)
Vb5    OFFSET5 0 PWL(0 0 8270n 0 8271n {vddl} 9270n {vddl} 9271n 0)
Rb0    low_src OFFSET0 1
Rb1    low_src OFFSET1 1
Rb2    low_src OFFSET2 1
Rb3    low_src OFFSET3 1

* ------------------------------------------------------------------ blocks
Xphase CLK RESET_LV P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH RESET RESETB VDDA VDDL 0 phase_generator
Xbias  IBIAS1 IBIAS2 VDDA 0 bias
XMLD2  IBIAS2 IBIAS2 VDDA VDDA sg13_hv_pmos w=10u l=2u                    ; ota2's diode as the IBIAS2 load
Xint1  SENSE SUM VCM OUT1P OUT1N IBIAS1 VCM CMS1 CMS1 P1 P1B P1D P1DB P2 P2B P2D P2DB
+      RESET RESETB VDDA 0 integrator1
Xdac   SUM VCM OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 BIT
+      P1 P1B P1D P1DB P2 P2B P2D P2DB VDDA VDDL 0 dac_array

* ------------------------------------------------------------------ loads and wiring
* integrator2's sampling capacitors and the channel's estimated wires
CS2P   OUT1P   VCM 1.25p
CS2N   OUT1N   VCM 1.25p
Cwop   OUT1P   0 0.2p
Cwon   OUT1N   0 0.2p
Cwlch  LATCH   0 0.25p
Cwp1   P1      0 0.3p
Cwp1b  P1B     0 0.3p
Cwp1d  P1D     0 0.3p
Cwp1db P1DB    0 0.3p
Cwp2   P2      0 0.3p
Cwp2b  P2B     0 0.3p
Cwp2d  P2D     0 0.3p
Cwp2db P2DB    0 0.3p
Cwrst  RESET   0 0.2p
Cwrstb RESETB  0 0.2p
Cwbit  BIT     0 0.2p
Cwb1   IBIAS1  0 0.1p
Cwb2   IBIAS2  0 0.1p

.option klu method=trap

.control
save v(SUM) v(OUT1P) v(OUT1N) v(VCM) v(VDDA)
tran 1n 14u 0 5n uic

* offset in reset, during p1 of cycle 1
meas tran sum_reset find v(SUM) at=2200n
meas tran vcm_reset find v(VCM) at=2200n
let vos1_v = sum_reset - vcm_reset
echo "vos1_v = $&vos1_v"
meas tran vdda_v find v(VDDA) at=10000n
meas tran vcm_v find v(VCM) at=10000n

* SUM and OUT1P 3 ns before each p2 closes
let index = 1
foreach at 2497n 4247n 4747n 5247n 5747n 6247n 6747n 7247n 7747n 8247n 8747n 9247n 9747n 10247n 10747n 11247n 11747n 12247n 12747n 13247n 13747n
  meas tran level_sum find v(SUM) at=$at
  meas tran level_out find v(OUT1P) at=$at
  meas tran level_vcm find v(VCM) at=$at
  let across = level_sum - level_out
  let virtual = level_sum - level_vcm
  echo "across_$&index = $&across"
  echo "virtual_ground_$&index = $&virtual"
  let index = index + 1
end

* OUT1P and OUT1N 3 ns before each p1 closes, as CS2 leaves them, up to
* the p1 of cycle 22
let index = 1
foreach at 2247n 2747n 4497n 4997n 5497n 5997n 6497n 6997n 7497n 7997n 8497n 8997n 9497n 9997n 10497n 10997n 11497n 11997n 12497n 12997n 13497n 13997n
  meas tran level_p find v(OUT1P) at=$at
  meas tran level_n find v(OUT1N) at=$at
  meas tran level_vcm find v(VCM) at=$at
  let held_p = level_p - level_vcm
  let held_n = level_n - level_vcm
  echo "held_p_$&index = $&held_p"
  echo "held_n_$&index = $&held_n"
  let index = index + 1
end
.endc
.end
