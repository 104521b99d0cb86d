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
Xint1  sense sum vcm out1p out1n ota1_bias vcm cms cms 0 vdda 0 vdda 0 vdda 0 vdda
+      reset 0 vdda 0 integrator1
Csense sense 0 10p
Vsns2  load2  ibias2 0
XMLD2  load2  load2  vdda  vdda sg13_hv_pmos w=10u l=2u

.control
save i(vsns1) i(vsns2) i(vbiasa) i(vdda) v(out1p) v(out1n) v(vcm)
tran 5n 20u uic

let ib1 = i(vsns1)
let ib2 = i(vsns2)
let iown = i(vbiasa)
meas tran ib1_final avg ib1 from=18u to=20u
meas tran ib2_final avg ib2 from=18u to=20u
meas tran iown_final avg iown from=18u to=20u
let ib1_error = abs(ib1-ib1_final)/ib1_final
meas tran t_enter when ib1_error=0.05 cross=last
let settle = (t_enter-1e-6)*1e6
if settle < 0
  let settle = 0
end
let ib1_ua = ib1_final*1e6
let ib2_ua = ib2_final*1e6
let idd = iown_final*1e6
echo "settle_us = $&settle"
echo "ibias1_ua = $&ib1_ua"
echo "ibias2_ua = $&ib2_ua"
echo "idd_ua = $&idd"
let out1_offset = 1000 * ((v(out1p) + v(out1n))/2 - v(vcm))
meas tran out1_cm_error_mv AVG out1_offset from=18u to=20u
.endc

.end
