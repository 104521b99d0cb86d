jonquil-touch channel, one 64-cycle conversion with the controller in the loop
* ------------------------------------------------------------------ parameters
.param csensor=10p code=32
* The controller takes start on the clock edge at 1 us. By then the VCM and
* shield reservoirs (100 nF) are within 0.01 % and the bias has run
* for 0.8 us; the reset cycle that the controller opens clears both
* integrators, so nothing earlier reaches the code.
.param period=500n tstart=1.1u

.include cells/channel.spice
.include benches/channel_bench.spice

* ------------------------------------------------------------------ controller pins, 1.2 V
Vrstn  rstn    0 PWL(0 0 0.2u 0 0.201u {vddl})
Vstart start   0 PWL(0 0 {tstart-0.2u} 0 {tstart-0.199u} {vddl} {tstart+0.2u} {vddl} {tstart+0.201u} 0)
Vosr   osr     0 0
Vo0 o0 0 {vddl*(floor(code/1)-2*floor(code/2))}
Vo1 o1 0 {vddl*(floor(code/2)-2*floor(code/4))}
Vo2 o2 0 {vddl*(floor(code/4)-2*floor(code/8))}
Vo3 o3 0 {vddl*(floor(code/8)-2*floor(code/16))}
Vo4 o4 0 {vddl*(floor(code/16)-2*floor(code/32))}
Vo5 o5 0 {vddl*(floor(code/32)-2*floor(code/64))}

* ------------------------------------------------------------------ channel
Xch SENSE SHIELD VSHIELD VCM CLK RESET_LV OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5
+ BIT_LV VDDA VDDL 0 channel

* ------------------------------------------------------------------ controller, Icarus through d_cosim
* The bridges switch at VDDL/2 with no undefined band: an X between two
* levels would reach the RTL as a second clock edge.
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]
.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2}
.model to_pin dac_bridge out_low=0 out_high={vddl} t_rise=0.5n t_fall=0.5n

Ain [BIT_LV o5 o4 o3 o2 o1 o0 osr start rstn CLK]
+   [d_bit d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_osr d_start d_rstn d_clk] to_logic
Actl [d_bit d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_osr d_start d_rstn d_clk]
+    [d_busy d_valid d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+     d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_reset] ctl
Aout [d_reset d_k0 d_k1 d_k2 d_k3 d_k4 d_k5] [r_reset r_k0 r_k1 r_k2 r_k3 r_k4 r_k5] to_pin
Aread [d_valid d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14 d_c15]
+     [valid c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15] to_pin

* controller output buffers
Xbr RESET_LV r_reset VDDL 0 sg13g2_buf_1
Xb0 OFFSET0  r_k0    VDDL 0 sg13g2_buf_1
Xb1 OFFSET1  r_k1    VDDL 0 sg13g2_buf_1
Xb2 OFFSET2  r_k2    VDDL 0 sg13g2_buf_1
Xb3 OFFSET3  r_k3    VDDL 0 sg13g2_buf_1
Xb4 OFFSET4  r_k4    VDDL 0 sg13g2_buf_1
Xb5 OFFSET5  r_k5    VDDL 0 sg13g2_buf_1

* ------------------------------------------------------------------ step guide, not connected
* Each corner of these pulses is a breakpoint, where ngspice lands a step and
* cuts the next one to a tenth of the gap. Corners every 3 ns over the first
* 24 ns after each clock edge, and 3 ns and 1 ns ahead of it, hold the step
* near 1 ns wherever the phase generator switches, so the maximum step can be
* 10 ns in the settled rest of each phase.
Vguide_early guide_early 0 PULSE(0 1 3n 3n 3n 3n {period/2})
Vguide_late  guide_late  0 PULSE(0 1 15n 3n 3n 3n {period/2})
Vguide_ahead guide_ahead 0 PULSE(0 1 {period/2-3n} 2n 1n 1n {period/2})

* Gear with the channel's relative tolerance of 1e-4, as in every other
* channel deck. The trapezoidal rule, and Gear at 3e-4 or 1e-3, stopped with
* a time step too small where a phase begins (failure 53). KLU takes about a
* third off the matrix time of Sparse and is set for this deck alone.
.option klu method=gear

.control
save v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15)
+ v(VCM) v(xch.vcm_int1) v(xch.vcm_dac) v(VDDA) v(xch.sum) v(xch.out1p) v(xch.out1n) v(xch.out2p) v(xch.out2n) v(BIT_LV) i(Vdda)
tran 1n 34u 0 10n uic

meas tran tvalid WHEN v(valid)=0.6 RISE=1
let tread = tvalid + 100n
let code = 0
let weight = 1
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level FIND v(c$n) AT=$&tread
  let code = code + (level gt 0.6) * weight
  let weight = weight * 2
end
echo "code = $&code"

* VCM at the pin and at the switches of integrator1 and dac_array
let vcm_pin  = v(VCM) - v(VDDA)/2
let vcm_int1 = v(xch.vcm_int1) - v(VDDA)/2
let vcm_dac  = v(xch.vcm_dac) - v(VDDA)/2
let vcm_error = 0
let vcm_peak = 0
foreach node pin int1 dac
  let deviation = vcm_$node * 1000
  let spread = abs(deviation)
  meas tran level_mean AVG deviation FROM=2u TO=33.5u
  meas tran level_peak MAX spread FROM=2u TO=33.5u
  echo "vcm_mean_mv_$node = $&level_mean"
  echo "vcm_peak_mv_$node = $&level_peak"
  if abs(level_mean) gt abs(vcm_error)
    let vcm_error = level_mean
  end
  if level_peak gt vcm_peak
    let vcm_peak = level_peak
  end
end
echo "vcm_error_mv = $&vcm_error"
echo "vcm_peak_mv = $&vcm_peak"
.endc
.end
