* integrator1 loop gain in p2, hold and reset

* ==============================================================================
* integrator1_loop.sp  integrator1 differential and common-mode loop gain
* ==============================================================================

.param csensor = 20p

* ------------------------------------------------------------------ supplies
VDD    vdda   0      {vdd}
VCMS   vcms   0      {vdd/2}
RCM    vcms   vcm    5
CCM    vcm    0      100n

* ------------------------------------------------------------------ phase levels
VHI    hi     0      {vdd}
VLO    lo     0      0

* The differential loop is opened at the VCM pin of each integrator1. Its
* injection source is in series with the OTA's non-inverting gate, so
* T = v(SUM) / (v(VCM pin) - v(SUM)). Bench loads return to the quiet vcm.
*
* SUM and the CMFB sense node hold only capacitors outside reset. Their DC
* point comes through 1 GH inductors: SUM from OUT1P, and the sense node from
* a source that copies what the precharged sense capacitors hold at DC
* (reference plus output common mode minus VCM).

* ------------------------------------------------------------------ p2, differential
IBP    ibp    0      10u
VINP   vcmp   vcm    dc 0 ac 1
XP     sensep sump vcmp out1pp out1np ibp lo hi lo hi hi lo hi lo lo hi vdda 0 integrator1
RSNP   sensep sxp    1k
CSNP   sxp    0      {max(csensor, 1f)}
CDACP  sump   vcm    28p
CLPP   out1pp 0      2.5p
CLNP   out1np 0      2.5p
LSUMP  sump   out1pp 1G
LCMSP  xp.cms cmdcp  1G
BCMSP  cmdcp  0      v = v(xp.vref) + (v(out1pp) + v(out1np))/2 - v(vcm)

* ------------------------------------------------------------------ hold, differential
IBH    ibh    0      10u
VINH   vcmh   vcm    dc 0 ac 1
XH     senseh sumh vcmh out1ph out1nh ibh hi lo hi lo lo hi lo hi lo hi vdda 0 integrator1
RSNH   senseh sxh    1k
CSNH   sxh    0      {max(csensor, 1f)}
CSUMH  sumh   0      1.5p
CS2PH  out1ph vcm    1.25p
CS2NH  out1nh vcm    1.25p
CWPH   out1ph 0      1p
CWNH   out1nh 0      1p
LSUMH  sumh   out1ph 1G
LCMSH  xh.cms cmdch  1G
BCMSH  cmdch  0      v = v(xh.vref) + (v(out1ph) + v(out1nh))/2 - v(vcm)

* ------------------------------------------------------------------ reset, differential
IBR    ibr    0      10u
VINR   vcmr   vcm    dc 0 ac 1
XR     senser sumr vcmr out1pr out1nr ibr hi lo hi lo lo hi lo hi hi lo vdda 0 integrator1
RSNR   senser sxr    1k
CSNR   sxr    0      {max(csensor, 1f)}
CSUMR  sumr   0      1.5p
CS2PR  out1pr vcm    1.25p
CS2NR  out1nr vcm    1.25p
CWPR   out1pr 0      1p
CWNR   out1nr 0      1p

* ------------------------------------------------------------------ transconductance, hold
* OUT1P is shorted to vcm at AC through 1 F, and the current is read in VAMG.
IBG    ibg    0      10u
VING   vcmg   vcm    dc 0 ac 1
XG     senseg sumg vcmg out1pg out1ng ibg hi lo hi lo lo hi lo hi lo hi vdda 0 integrator1
CSUMG  sumg   0      1.5p
CBIGG  out1pg shortg 1
VAMG   shortg vcm    0
CS2NG  out1ng vcm    1.25p
CWNG   out1ng 0      1p
LSUMG  sumg   out1pg 1G
LCMSG  xg.cms cmdcg  1G
BCMSG  cmdcg  0      v = v(xg.vref) + (v(out1pg) + v(out1ng))/2 - v(vcm)

* ------------------------------------------------------------------ common-mode replicas
* The common-mode loop runs through the CMFB sense node, which is internal to
* integrator1, so it is opened on ota1 and cmfb1 wired as in integrator1, with
* CI1, the compensation capacitor and the wiring estimates copied as bench
* capacitors. VBRK sits between the sense node and the CMFB gates:
* T = -v(sense) / v(gate).

* p2
IBQP   ibqp   0      10u
XOQP   sumqp vcm oqpp oqpn cmgp vrefqp ibqp vdda 0 ota1
XCQP   oqpp oqpn cmsqp vrefqp vcm lo hi hi lo vdda 0 cmfb1
VBRKP  cmgp   cmsqp  dc 0 ac 1
LCMQP  cmsqp  cmdcqp 1G
BCMQP  cmdcqp 0      v = v(vrefqp) + (v(oqpp) + v(oqpn))/2 - v(vcm)
CIQP   sumqp  oqpp   40p
LSUMQP sumqp  oqpp   1G
RSNQP  sumqp  sxqp   1.07k
CSNQP  sxqp   0      {max(csensor, 1f)}
CDACQP sumqp  vcm    28p
CWSQP  sumqp  0      0.3p
CCPQP  oqpp   0      15.02p
CBCIQP oqpp   0      0.6p
CWNQP  oqpn   0      0.2p
CCNQP  oqpn   0      7.36p
CLPQP  oqpp   0      2.5p
CLNQP  oqpn   0      2.5p

* hold
IBQH   ibqh   0      10u
XOQH   sumqh vcm oqhp oqhn cmgh vrefqh ibqh vdda 0 ota1
XCQH   oqhp oqhn cmsqh vrefqh vcm hi lo lo hi vdda 0 cmfb1
VBRKH  cmgh   cmsqh  dc 0 ac 1
LCMQH  cmsqh  cmdcqh 1G
BCMQH  cmdcqh 0      v = v(vrefqh) + (v(oqhp) + v(oqhn))/2 - v(vcm)
CIQH   sumqh  oqhp   40p
LSUMQH sumqh  oqhp   1G
CSUMQH sumqh  0      1.8p
CCPQH  oqhp   0      15.02p
CBCIQH oqhp   0      0.6p
CBNQH  oqhn   0      0.2p
CCNQH  oqhn   0      7.36p
CS2PQH oqhp   vcm    1.25p
CS2NQH oqhn   vcm    1.25p
CWPQH  oqhp   0      1p
CWNQH  oqhn   0      1p

.control
ac dec 50 1 2g

* loop gains
let tp  = v(sump)/(v(vcmp) - v(sump))
let th  = v(sumh)/(v(vcmh) - v(sumh))
let tr  = v(sumr)/(v(vcmr) - v(sumr))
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

* open-loop gain and transconductance
let ad = v(out1ph)/(v(vcmh) - v(sumh))
let addb = db(ad)
meas ac gain_db find addb at=10
let gmvec = mag(i(vamg))/mag(v(vcmg) - v(sumg))*1000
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
