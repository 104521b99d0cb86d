* integrator1 input offset in reset and in hold

* ==============================================================================
* offset.sp  ota1 input offset in reset and in hold
* ==============================================================================

* ------------------------------------------------------------------ supplies
VDD    vdda   0      pwl(0 0 20n {vdd})
VCMS   vcms   0      pwl(0 0 20n {vdd/2})
RCM    vcms   vcm    5
CCM    vcm    0      100n   ic={vdd/2}

* ------------------------------------------------------------------ bias
* The bias block itself feeds ota1, so the offset is taken at the current
* that the channel runs at, corner by corner.
Xbias  ibias  ibias2 vdda   0 bias
XMLD2  ibias2 ibias2 vdda   vdda sg13_hv_pmos w=10u l=2u                 ; ota2's diode as the IBIAS2 load

* ------------------------------------------------------------------ phases
* p1 held throughout, each phase rising with the supply. RESET is released at
* 2 us with 2 ns edges, and the integrator then holds in p1 with OUT1N and
* CMSENSE free, so the CMFB acts through its precharged sense capacitors.
VP1    p1     0      pwl(0 0 20n {vdd})
VP1B   p1b    0      0
VP1D   p1d    0      pwl(0 0 20n {vdd})
VP1DB  p1db   0      0
VP2    p2     0      0
VP2B   p2b    0      pwl(0 0 20n {vdd})
VP2D   p2d    0      0
VP2DB  p2db   0      pwl(0 0 20n {vdd})
VRS    reset  0      pwl(0 0 20n {vdd} 2u {vdd} 2.002u 0)
VRSB   resetb 0      pwl(0 0 2u 0 2.002u {vdd})

* ------------------------------------------------------------------ device and loads
XDUT   sense sum vcm out1p out1n ibias vcm cms cms p1 p1b p1d p1db p2 p2b p2d p2db reset resetb vdda 0 integrator1
RSN    sense  sx     1k
CSN    sx     0      10p
CSUM   sum    0      1.5p
CS2P   out1p  vcm    1.25p
CS2N   out1n  vcm    1.25p
CWP    out1p  0      1p
CWN    out1n  0      1p

* Start from zero with the supplies ramped over 20 ns, as the channel powers
* up, and VCM's reservoir preset. A self-biased core need not give an
* operating point, and one mismatch draw gave none. Supplies stepped at zero
* stopped every sample at the slow corner (doc/failures.rst, failure 35).
*
* In reset the CMFB is held, so a common-mode current error of the output
* stage also reads as offset there. In hold the CMFB takes it, and only the
* differential error is left. The row takes the larger of the two.
.control
save v(sum) v(vcm) v(out1p) v(out1n)
tran 1n 2.5u 0 10n uic
let vdiff = v(sum) - v(vcm)
meas tran vos_reset_v avg vdiff from=1.8u to=2u
meas tran vos_hold_v  avg vdiff from=2.3u to=2.5u
meas tran out1n_hold_v avg v(out1n) from=2.3u to=2.5u
meas tran vcm_hold_v   avg v(vcm)   from=2.3u to=2.5u
let vos_reset_mv = vos_reset_v*1000
let vos_hold_mv = vos_hold_v*1000
let cm_shift_mv = (out1n_hold_v - vcm_hold_v)*1000
let vos_mv = vos_reset_mv
if abs(vos_hold_mv) gt abs(vos_reset_mv)
  let vos_mv = vos_hold_mv
end
echo "vos_reset_mv = $&vos_reset_mv"
echo "vos_hold_mv = $&vos_hold_mv"
echo "out1n_shift_mv = $&cm_shift_mv"
echo "vos_mv = $&vos_mv"
.endc

.end
