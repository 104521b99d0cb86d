* integrator2_step: transfer coefficients, settling and supply current of integrator2
* ==============================================================================
* integrator2_step.sp  transient steps of the second integrator
* ==============================================================================

.param tper   = 500n
.param vcm    = {vdd/2}
.param v1a    = 0.8
.param v1b    = 1.6
.param tlong  = 2400n

* ------------------------------------------------------------------ supplies
Vdda   vdda   0      {vdd}
Vcm    vcmsrc 0      {vcm}
Rcm    vcmsrc vcm    2
Ccm    vcm    0      100n
Ibias2 ibias2 0      10u

* ------------------------------------------------------------------ phases
* 243 ns phases with the delayed copies 2 ns later and 5 ns gaps. The last
* p2 is held on to give the fully settled reference.
Vp1r   p1r    0      pulse(0 {vdd} 0    1n 1n 242n {tper})
Vp1dr  p1dr   0      pulse(0 {vdd} 0    1n 1n 244n {tper})
Vp2r   p2r    0      pulse(0 {vdd} 250n 1n 1n 242n {tper})
Vp2dr  p2dr   0      pulse(0 {vdd} 250n 1n 1n 244n {tper})
Bp1    p1     0      v = v(p1r)*(1-u(time-{tlong}))
Bp1d   p1d    0      v = v(p1dr)*(1-u(time-{tlong}))
Bp2    p2     0      v = max(v(p2r), {vdd}*u(time-{tlong}))
Bp2d   p2d    0      v = max(v(p2dr), {vdd}*u(time-{tlong}))
Bp1b   p1b    0      v = {vdd}-v(p1)
Bp1db  p1db   0      v = {vdd}-v(p1d)
Bp2b   p2b    0      v = {vdd}-v(p2)
Bp2db  p2db   0      v = {vdd}-v(p2d)

* Reset covers cycle 0 and the p1 of cycle 1, and falls inside the gap.
Vrst   reset  0      pwl(0 {vdd} 747n {vdd} 748n 0)
Vrstb  resetb 0      pwl(0 0 747n 0 748n {vdd})

* ------------------------------------------------------------------ inputs
* Cycle 1: v1d = +0.8 V, bit 0. Cycle 2: +0.8 V, bit 1. Cycle 3: -0.8 V,
* bit 0. Cycle 4: +1.6 V, bit 1 (full-scale step).
Vo1p   out1p  0      pwl(0 {vcm+v1a/2} 1350n {vcm+v1a/2} 1360n {vcm-v1a/2}
+                        1850n {vcm-v1a/2} 1860n {vcm+v1b/2})
Vo1n   out1n  0      pwl(0 {vcm-v1a/2} 1350n {vcm-v1a/2} 1360n {vcm+v1a/2}
+                        1850n {vcm+v1a/2} 1860n {vcm-v1b/2})
Vbit   bit    0      pwl(0 0 997n 0 998n {vdd} 1497n {vdd} 1498n 0 1997n 0 1998n {vdd})
Vbitb  bitb   0      pwl(0 {vdd} 997n {vdd} 998n 0 1497n 0 1498n {vdd} 1997n {vdd} 1998n 0)

* ------------------------------------------------------------------ device under test
Xdut   out1p out1n out2p out2n bit bitb vcm ibias2 x2p x2n x2p x2n cms2 cms2
+      p1 p1b p1d p1db p2 p2b p2d p2db reset resetb vdda 0 integrator2

* quantizer input and wiring
Cqp    out2p  0      50f
Cqn    out2n  0      50f
Cwp    out2p  0      0.5p
Cwn    out2n  0      0.5p

Bvd    vd     0      v = v(out2p)-v(out2n)
Bvc    vc     0      v = (v(out2p)+v(out2n))/2-v(vcm)

.control
save v(vd) v(vc) v(out2p) v(out2n) v(vdda) i(vdda)
tran 0.2n 5.3u

* ------------------------------------------------------------------ transfers
meas tran d1s find v(vd) at=748n
meas tran d1e find v(vd) at=992n
meas tran d2s find v(vd) at=1248n
meas tran d2e find v(vd) at=1492n
meas tran d3s find v(vd) at=1748n
meas tran d3e find v(vd) at=1992n
meas tran d4s find v(vd) at=2248n
meas tran d4e find v(vd) at=2492n
meas tran d4f find v(vd) at=5250n
meas tran cm_max max v(vc) from=748n to=2500n
meas tran cm_min min v(vc) from=748n to=2500n
meas tran iavg avg i(vdda) from=1000n to=2000n
meas tran vsupply find v(vdda) at=1000n

let delta1 = d1e - d1s
let delta2 = d2e - d2s
let delta3 = d3e - d3s
let delta4 = d4e - d4s
let c1_value = (delta3 - delta1)/(2*0.8)
let a2_value = (delta1 - delta2)/(2*vsupply)
let settle = 100*abs(d4e - d4f)/abs(d4f - d4s)
let step_error = abs(v(vd) - d4f)/abs(d4f - d4s)
meas tran t_settle when step_error=0.001 cross=last from=2250n to=2493n
let settle_ns = (t_settle - 250.5e-9 - 2000e-9)*1e9
let idd = -1000*iavg
echo "delta1_v = $&delta1"
echo "delta2_v = $&delta2"
echo "delta3_v = $&delta3"
echo "delta4_v = $&delta4"
echo "c1 = $&c1_value"
echo "a2 = $&a2_value"
echo "settling_pct = $&settle"
echo "settling_time_ns = $&settle_ns"
echo "cm_error_max_v = $&cm_max"
echo "cm_error_min_v = $&cm_min"
echo "idd_ma = $&idd"
.endc

.end
