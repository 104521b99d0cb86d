bias and first integrator start-up from a supply ramp
* ==============================================================================
* startup.sp  bias and ota1 start-up from all nodes at zero
* ==============================================================================

.param tramp = 1u

* ------------------------------------------------------------------ supply ramp
Vdda   vdda   0      pwl(0 0 {tramp} {vdd})

* ------------------------------------------------------------------ device under test
Vbiasa vdda   vbias  0
Xdut   ibias1 ibias2 vbias 0 bias

* ------------------------------------------------------------------ loads
* IBIAS1 feeds the first integrator itself, held in reset as at the start of
* every conversion, so ota1 and its CMFB start from zero with the bias. The
* IBIAS2 load stands for ota2's diode pmos.
Vcm    vcm_src 0      pwl(0 0 {tramp} {vdd/2})
Rcm    vcm_src vcm    5
Ccm    vcm    0       100n
Vrst   reset  0       pwl(0 0 {tramp} {vdd})
Vsns1  ota1_bias ibias1 0
Vint1  vdda   vint1   0
Xint1  sense sum vcm out1p out1n ota1_bias vcm cms cms 0 vint1 0 vint1 0 vint1 0 vint1
+      reset 0 vint1 0 integrator1
Csense sense 0 10p
Vsns2  load2  ibias2 0
XMLD2  load2  load2  vdda  vdda sg13_hv_pmos w=10u l=2u

* Each ramp is timed from VDDA reaching the lowest operating supply to the
* last entry of the bias current and of integrator1's own supply current
* into 5 % of their final values. A loop that is already within 5 % at that
* instant gives a negative time, which is printed as it is.
.control
save i(vsns1) i(vsns2) i(vbiasa) i(vint1) v(vdda) v(out1p) v(out1n) v(vcm)
let vvalid = 3.0
let tramps = vector(2)
let tramps[0] = 1e-6
let tramps[1] = 100e-6
let settles = vector(2)
let k = 0
while k lt 2
  let tr = tramps[k]
  let tstop = tr + 20e-6
  let tfrom = tstop - 2e-6
  alterparam tramp = $&tr
  reset
  tran 5n $&tstop 0 20n uic

  let ib1 = i(vsns1)
  let iota1 = i(vint1)
  meas tran t_valid when v(vdda)=$&vvalid rise=1
  meas tran ib1_final avg ib1 from=$&tfrom to=$&tstop
  meas tran iota1_final avg iota1 from=$&tfrom to=$&tstop
  let ib1_error = abs(ib1 - ib1_final)/abs(ib1_final)
  let iota1_error = abs(iota1 - iota1_final)/abs(iota1_final)
  meas tran t_bias when ib1_error=0.05 cross=last
  meas tran t_ota1 when iota1_error=0.05 cross=last
  let bias_us = (t_bias - t_valid)*1e6
  let ota1_us = (t_ota1 - t_valid)*1e6
  let settles[k] = max(bias_us, ota1_us)
  let ramp_us = tr*1e6
  echo "ramp $&ramp_us us: bias $&bias_us us, ota1 $&ota1_us us after VDDA reached $&vvalid V"

  let ib1_ua = ib1_final*1e6
  let iota1_ma = iota1_final*1e3
  echo "ibias1_ua = $&ib1_ua"
  echo "ota1_supply_ma = $&iota1_ma"
  let out1_offset = 1000 * ((v(out1p) + v(out1n))/2 - v(vcm))
  meas tran out1_cm_error_mv avg out1_offset from=$&tfrom to=$&tstop
  let k = k + 1
end

let settle_fast = settles[0]
let settle_slow = settles[1]
let settle = max(settle_fast, settle_slow)
echo "settle_fast_ramp_us = $&settle_fast"
echo "settle_slow_ramp_us = $&settle_slow"
echo "settle_us = $&settle"
.endc

.end
