* integrator1 loop gain in p2, hold and reset

* ==============================================================================
* integrator1_loop.sp  integrator1 differential and common-mode loop gain
* ==============================================================================

.param csensor = 20p
.param swing   = 1.0

* The bias block gives IBIAS1 of 11 uA at the slow corner, 14 uA at typical
* and 19 uA at the fast one (startup bench). The margin falls as the current
* rises, so every corner is judged at the highest.
.param ibias1  = 19u

* ------------------------------------------------------------------ supplies
VDD    vdda   0      {vdd}
VCMS   vcms   0      {vdd/2}
RCM    vcms   vcm    5
CCM    vcm    0      100n

* ------------------------------------------------------------------ phase levels
VHI    hi     0      {vdd}
VLO    lo     0      0

* Every copy is the cell itself with its switches held. The differential loop
* is opened at INP, ota1's non-inverting input, where the injection source
* sits in series with the gate: T = v(SUM) / (v(INP) - v(SUM)). The
* common-mode loop is opened between CMSENSE and CMGATE: T = -v(CMSENSE) /
* v(CMGATE). Bench loads return to the quiet vcm.
*
* SUM and CMSENSE hold only capacitors outside reset. Their DC point comes
* through 1 GH inductors: SUM from OUT1P, and CMSENSE from a source that
* copies what the precharged sense capacitors hold at DC (reference plus
* output common mode minus VCM).

* ------------------------------------------------------------------ p2, differential
IBP    ibp    0      {ibias1}
VINP   inpp   vcm    dc 0 ac 1
XP     sensep sump vcm out1pp out1np ibp inpp cmsp cmsp lo hi lo hi hi lo hi lo lo hi vdda 0 integrator1
RSNP   sensep sxp    1k
CSNP   sxp    0      {max(csensor, 1f)}
CDACP  sump   vcm    28p
CLPP   out1pp 0      2.5p
CLNP   out1np 0      2.5p
LSUMP  sump   out1pp 1G
LCMSP  cmsp   cmdcp  1G
BCMSP  cmdcp  0      v = v(xp.vref) + (v(out1pp) + v(out1np))/2 - v(vcm)

* ------------------------------------------------------------------ hold, differential
IBH    ibh    0      {ibias1}
VINH   inph   vcm    dc 0 ac 1
XH     senseh sumh vcm out1ph out1nh ibh inph cmsh cmsh hi lo hi lo lo hi lo hi lo hi vdda 0 integrator1
RSNH   senseh sxh    1k
CSNH   sxh    0      {max(csensor, 1f)}
CSUMH  sumh   0      1.5p
CS2PH  out1ph vcm    1.25p
CS2NH  out1nh vcm    1.25p
CWPH   out1ph 0      1p
CWNH   out1nh 0      1p
LSUMH  sumh   out1ph 1G
LCMSH  cmsh   cmdch  1G
BCMSH  cmdch  0      v = v(xh.vref) + (v(out1ph) + v(out1nh))/2 - v(vcm)

* ------------------------------------------------------------------ reset, differential
IBR    ibr    0      {ibias1}
VINR   inpr   vcm    dc 0 ac 1
XR     senser sumr vcm out1pr out1nr ibr inpr cmsr cmsr hi lo hi lo lo hi lo hi hi lo vdda 0 integrator1
RSNR   senser sxr    1k
CSNR   sxr    0      {max(csensor, 1f)}
CSUMR  sumr   0      1.5p
CS2PR  out1pr vcm    1.25p
CS2NR  out1nr vcm    1.25p
CWPR   out1pr 0      1p
CWNR   out1nr 0      1p

* ------------------------------------------------------------------ transconductance, hold
* OUT1P is shorted to vcm at AC through 1 F, and the current is read in VAMG.
IBG    ibg    0      {ibias1}
VING   inpg   vcm    dc 0 ac 1
XG     senseg sumg vcm out1pg out1ng ibg inpg cmsg cmsg hi lo hi lo lo hi lo hi lo hi vdda 0 integrator1
CSUMG  sumg   0      1.5p
CBIGG  out1pg shortg 1
VAMG   shortg vcm    0
CS2NG  out1ng vcm    1.25p
CWNG   out1ng 0      1p
LSUMG  sumg   out1pg 1G
LCMSG  cmsg   cmdcg  1G
BCMSG  cmdcg  0      v = v(xg.vref) + (v(out1pg) + v(out1ng))/2 - v(vcm)

* ------------------------------------------------------------------ gain at the edges of the swing, hold
* A source in series with the DC path holds SUM at OUT1P plus the swing, so
* the loop sets OUT1P at VCM minus (XL) or plus (XU) the swing while both
* inputs stay at VCM.
IBL    ibl    0      {ibias1}
VINL   inpl   vcm    dc 0 ac 1
XL     sensel suml vcm out1pl out1nl ibl inpl cmsl cmsl hi lo hi lo lo hi lo hi lo hi vdda 0 integrator1
CSUML  suml   0      1.5p
CS2PL  out1pl vcm    1.25p
CS2NL  out1nl vcm    1.25p
LSUML  suml   shl    1G
VSHL   shl    out1pl {swing}
LCMSL  cmsl   cmdcl  1G
BCMSL  cmdcl  0      v = v(xl.vref) + (v(out1pl) + v(out1nl))/2 - v(vcm)

IBU    ibu    0      {ibias1}
VINU   inpu   vcm    dc 0 ac 1
XU     senseu sumu vcm out1pu out1nu ibu inpu cmsu cmsu hi lo hi lo lo hi lo hi lo hi vdda 0 integrator1
CSUMU  sumu   0      1.5p
CS2PU  out1pu vcm    1.25p
CS2NU  out1nu vcm    1.25p
LSUMU  sumu   shu    1G
VSHU   shu    out1pu {-swing}
LCMSU  cmsu   cmdcu  1G
BCMSU  cmdcu  0      v = v(xu.vref) + (v(out1pu) + v(out1nu))/2 - v(vcm)

* ------------------------------------------------------------------ common mode, p2
IBQP   ibqp   0      {ibias1}
VBRKP  cmgp   cmsqp  dc 0 ac 1
XQP    senseqp sumqp vcm oqpp oqpn ibqp vcm cmsqp cmgp lo hi lo hi hi lo hi lo lo hi vdda 0 integrator1
RSNQP  senseqp sxqp  1k
CSNQP  sxqp   0      {max(csensor, 1f)}
CDACQP sumqp  vcm    28p
CLPQP  oqpp   0      2.5p
CLNQP  oqpn   0      2.5p
LSUMQP sumqp  oqpp   1G
LCMQP  cmsqp  cmdcqp 1G
BCMQP  cmdcqp 0      v = v(xqp.vref) + (v(oqpp) + v(oqpn))/2 - v(vcm)

* ------------------------------------------------------------------ common mode, hold
IBQH   ibqh   0      {ibias1}
VBRKH  cmgh   cmsqh  dc 0 ac 1
XQH    senseqh sumqh vcm oqhp oqhn ibqh vcm cmsqh cmgh hi lo hi lo lo hi lo hi lo hi vdda 0 integrator1
RSNQH  senseqh sxqh  1k
CSNQH  sxqh   0      {max(csensor, 1f)}
CSUMQH sumqh  0      1.5p
CS2PQH oqhp   vcm    1.25p
CS2NQH oqhn   vcm    1.25p
CWPQH  oqhp   0      1p
CWNQH  oqhn   0      1p
LSUMQH sumqh  oqhp   1G
LCMQH  cmsqh  cmdcqh 1G
BCMQH  cmdcqh 0      v = v(xqh.vref) + (v(oqhp) + v(oqhn))/2 - v(vcm)

.control
* output levels of the swing copies
op
let out1_low_v = v(out1pl) - v(vcm)
let out1_high_v = v(out1pu) - v(vcm)
echo "out1_low_v = $&out1_low_v"
echo "out1_high_v = $&out1_high_v"

ac dec 50 1 2g

* loop gains
let tp  = v(sump)/(v(inpp) - v(sump))
let th  = v(sumh)/(v(inph) - v(sumh))
let tr  = v(sumr)/(v(inpr) - v(sumr))
let tcp = -v(cmsqp)/v(cmgp)
let tch = -v(cmsqh)/v(cmgh)
let magp  = db(tp)
let magh  = db(th)
let magr  = db(tr)
let magcp = db(tcp)
let magch = db(tch)
let php  = 180/pi*cph(tp)
let phh  = 180/pi*cph(th)
let phr  = 180/pi*cph(tr)
let phcp = 180/pi*cph(tcp)
let phch = 180/pi*cph(tch)

* crossovers and margins
meas ac f_p2_hz       when magp=0  fall=last
meas ac f_hold_hz     when magh=0  fall=last
meas ac f_reset_hz    when magr=0  fall=last
meas ac f_cm_p2_hz    when magcp=0 fall=last
meas ac f_cm_hold_hz  when magch=0 fall=last
meas ac ph_p2         find php  at=f_p2_hz
meas ac ph_hold       find phh  at=f_hold_hz
meas ac ph_reset      find phr  at=f_reset_hz
meas ac ph_cm_p2      find phcp at=f_cm_p2_hz
meas ac ph_cm_hold    find phch at=f_cm_hold_hz
let pm_p2      = 180 + ph_p2
let pm_hold    = 180 + ph_hold
let pm_reset   = 180 + ph_reset
let pm_cm_p2   = 180 + ph_cm_p2
let pm_cm_hold = 180 + ph_cm_hold
let pm_all = min(min(pm_p2, pm_hold), pm_reset)
let pm_cm_all = min(pm_cm_p2, pm_cm_hold)

* open-loop gain at VCM and at the edges of the swing, transconductance
let ad = v(out1ph)/(v(inph) - v(sumh))
let addb = db(ad)
meas ac gain_db find addb at=10
let adl = v(out1pl)/(v(inpl) - v(suml))
let adldb = db(adl)
meas ac gain_low_db find adldb at=10
let adu = v(out1pu)/(v(inpu) - v(sumu))
let adudb = db(adu)
meas ac gain_high_db find adudb at=10
let gmvec = mag(i(vamg))/mag(v(inpg) - v(sumg))*1000
meas ac gm_ms find gmvec at=1k

let ugf_p2_mhz = f_p2_hz/1e6
let ugf_hold_mhz = f_hold_hz/1e6
let ugf_reset_mhz = f_reset_hz/1e6
let ugf_cm_p2_mhz = f_cm_p2_hz/1e6
let ugf_cm_hold_mhz = f_cm_hold_hz/1e6
echo "pm_p2 = $&pm_p2"
echo "pm_hold = $&pm_hold"
echo "pm_reset = $&pm_reset"
echo "pm_cm_p2 = $&pm_cm_p2"
echo "pm_cm_hold = $&pm_cm_hold"
echo "ugf_p2_mhz = $&ugf_p2_mhz"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "ugf_cm_p2_mhz = $&ugf_cm_p2_mhz"
echo "ugf_cm_hold_mhz = $&ugf_cm_hold_mhz"
echo "phase_margin_deg = $&pm_all"
echo "cm_phase_margin_deg = $&pm_cm_all"
.endc

.end
