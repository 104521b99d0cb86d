* integrator1 input offset in reset

* ==============================================================================
* offset.sp  ota1 input offset, integrator1 held in reset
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
* RESET high and p1 held, each rising with the supply
VP1    p1     0      pwl(0 0 20n {vdd})
VP1B   p1b    0      0
VP1D   p1d    0      pwl(0 0 20n {vdd})
VP1DB  p1db   0      0
VP2    p2     0      0
VP2B   p2b    0      pwl(0 0 20n {vdd})
VP2D   p2d    0      0
VP2DB  p2db   0      pwl(0 0 20n {vdd})
VRS    reset  0      pwl(0 0 20n {vdd})
VRSB   resetb 0      0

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
* The offset is read over the last 0.2 us.
.control
tran 1n 2u 0 10n uic
let vdiff = v(sum) - v(vcm)
meas tran vos_v avg vdiff from=1.8u to=2u
let vos_mv = vos_v*1000
echo "vos_mv = $&vos_mv"
.endc

.end
