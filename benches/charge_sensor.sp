jonquil-touch charge per cycle into SUM with a sensor on the pin
* ==============================================================================
* charge_sensor.sp  sensor charge per cycle at two offset codes
* ==============================================================================

* charge.sp with a sensor on SENSE behind 1 kOhm, at one offset code and then
* another, so a charge that follows the sensor can be told from one that
* follows the offset capacitors. By default 15 pF at codes 48 and 32; the
* model also runs it with 5 pF at codes 16 and 0. The sensor's own charge per
* cycle is read as Csense (V(SNS) at the end of p1 less V(SNS) at the end of
* p2).
*
*   cycle  code    bit  note
*   1      first   0    first cycle after reset
*   2      first   1    p2 six times longer, settled reference for cycle 4
*   3      first   0
*   4      first   1
*   5      first   1
*   6      first   0
*   7      second  1    first cycle of the second code
*   8      second  1
*   9      second  1
*   10     second  1
*   11     second  0
*   12     second  1
*
* OUT1P stays within VCM +/- 1.0 V over the table at every corner, for both
* settings.

.param csensor=15p first_code=48 second_code=32
.csparam first_code={first_code}
.csparam second_code={second_code}
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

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
Vbit   BIT     0 PWL(0 0 2520n 0 2521n {vdd} 4270n {vdd} 4271n 0 4770n 0 4771n {vdd} 5770n {vdd} 5771n 0
+                    6270n 0 6271n {vdd} 8270n {vdd} 8271n 0 8770n 0 8771n {vdd})
Vb0    OFFSET0 0 PWL(0 0 20n {vddl*bit(first_code, 1)} 6270n {vddl*bit(first_code, 1)} 6271n {vddl*bit(second_code, 1)})
Vb1    OFFSET1 0 PWL(0 0 20n {vddl*bit(first_code, 2)} 6270n {vddl*bit(first_code, 2)} 6271n {vddl*bit(second_code, 2)})
Vb2    OFFSET2 0 PWL(0 0 20n {vddl*bit(first_code, 4)} 6270n {vddl*bit(first_code, 4)} 6271n {vddl*bit(second_code, 4)})
Vb3    OFFSET3 0 PWL(0 0 20n {vddl*bit(first_code, 8)} 6270n {vddl*bit(first_code, 8)} 6271n {vddl*bit(second_code, 8)})
Vb4    OFFSET4 0 PWL(0 0 20n {vddl*bit(first_code, 16)} 6270n {vddl*bit(first_code, 16)} 6271n {vddl*bit(second_code, 16)})
Vb5    OFFSET5 0 PWL(0 0 20n {vddl*bit(first_code, 32)} 6270n {vddl*bit(first_code, 32)} 6271n {vddl*bit(second_code, 32)})

* ------------------------------------------------------------------ sensor
Rtrace SENSE   SNS 1k
Csense SNS     0   {csensor}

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
save v(SUM) v(OUT1P) v(VCM) v(VDDA) v(SNS)
tran 1n 9.25u 0 5n uic

meas tran vdda_v find v(VDDA) at=9000n
meas tran vcm_v find v(VCM) at=9000n
let csensor_f = @csense[capacitance]
echo "csensor_f = $&csensor_f"
echo "first_code = $&first_code"
echo "second_code = $&second_code"

* SUM, OUT1P and the sensor 3 ns before each p2 closes, the sensor also 3 ns
* before each p1 closes
let index = 1
foreach at 2497n 4247n 4747n 5247n 5747n 6247n 6747n 7247n 7747n 8247n 8747n 9247n
  meas tran level_sum find v(SUM) at=$at
  meas tran level_out find v(OUT1P) at=$at
  meas tran level_vcm find v(VCM) at=$at
  meas tran level_dumped find v(SNS) at=$at
  let across = level_sum - level_out
  let virtual = level_sum - level_vcm
  echo "across_$&index = $&across"
  echo "virtual_ground_$&index = $&virtual"
  echo "sensor_dumped_$&index = $&level_dumped"
  let index = index + 1
end

let index = 1
foreach at 2247n 2747n 4497n 4997n 5497n 5997n 6497n 6997n 7497n 7997n 8497n 8997n
  meas tran level_charged find v(SNS) at=$at
  echo "sensor_charged_$&index = $&level_charged"
  let index = index + 1
end
.endc
.end
