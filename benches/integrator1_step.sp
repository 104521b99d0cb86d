* integrator1 step response with bench phases

* ==============================================================================
* integrator1_step.sp  integrator1 settling, excursions and supply current
* ==============================================================================

* Two copies run side by side. XS follows the normal 2 MHz phases. XL is the
* same until its second integrating p2, which is held ten times longer and
* gives the settled reference for XS at the end of that phase.
*
* The 28 pF on SUM stands for Coff (20 pF, code 63) and Cref (8 pF, bit 1).
* Their top plates go to VCM in p1 and to SUM in p2, and their bottom plates
* from VCM to VSS through resistors that bring their charge in at the
* sensor's rate. The net charge per cycle is then Cref VDDA/2, one
* full-scale step, and OUT1P stays within its swing.

.param tr = 1n
.model sdac sw vt={vdd/2} vh=0.1 ron=10 roff=1e12

* ------------------------------------------------------------------ supplies
VDDS   vdds   0      {vdd}
VDDL   vddl   0      {vdd}
VCMS   vcms   0      {vdd/2}
RCM    vcms   vcm    5
CCM    vcm    0      100n

* ------------------------------------------------------------------ phases, normal
* p1 from 5 ns to 250 ns and p2 from 255 ns to 500 ns of every 500 ns cycle.
* integrator1 uses no delayed phase, so P1D and P2D follow P1 and P2.
VP1S   p1s    0      pulse(0 {vdd} 5n {tr} {tr} 243n 500n)
VP1BS  p1bs   0      pulse({vdd} 0 5n {tr} {tr} 243n 500n)
VP2S   p2s    0      pulse(0 {vdd} 255n {tr} {tr} 243n 500n)
VP2BS  p2bs   0      pulse({vdd} 0 255n {tr} {tr} 243n 500n)
VBTS   bots   0      pulse({vdd/2} 0 255n {tr} {tr} 243n 500n)

* ------------------------------------------------------------------ phases, long second p2
VP1L   p1l    0      pwl(0 0 5n 0 6n {vdd} 249n {vdd} 250n 0 505n 0 506n {vdd} 749n {vdd} 750n 0
+                        1005n 0 1006n {vdd} 1249n {vdd} 1250n 0 3705n 0 3706n {vdd})
VP1BL  p1bl   0      pwl(0 {vdd} 5n {vdd} 6n 0 249n 0 250n {vdd} 505n {vdd} 506n 0 749n 0 750n {vdd}
+                        1005n {vdd} 1006n 0 1249n 0 1250n {vdd} 3705n {vdd} 3706n 0)
VP2L   p2l    0      pwl(0 0 255n 0 256n {vdd} 499n {vdd} 500n 0 755n 0 756n {vdd} 999n {vdd} 1000n 0
+                        1255n 0 1256n {vdd} 3699n {vdd} 3700n 0)
VP2BL  p2bl   0      pwl(0 {vdd} 255n {vdd} 256n 0 499n 0 500n {vdd} 755n {vdd} 756n 0 999n 0 1000n {vdd}
+                        1255n {vdd} 1256n 0 3699n 0 3700n {vdd})
VBTL   botl   0      pwl(0 {vdd/2} 255n {vdd/2} 256n 0 499n 0 500n {vdd/2} 755n {vdd/2} 756n 0 999n 0
+                        1000n {vdd/2} 1255n {vdd/2} 1256n 0 3699n 0 3700n {vdd/2})

* ------------------------------------------------------------------ reset
* High from the start and low in the gap before the p2 at 755 ns.
VRS    reset  0      pwl(0 {vdd} 751n {vdd} 752n 0)
VRSB   resetb 0      pwl(0 0 751n 0 752n {vdd})

* ------------------------------------------------------------------ normal copy
IBS    ibs    0      10u
XS     senses sums vcm out1ps out1ns ibs vcm cmss cmss p1s p1bs p1s p1bs p2s p2bs p2s p2bs reset resetb vdds 0 integrator1
RSNS   senses sxs    1k
CSNS   sxs    0      20p
STPS   sums   tops   p2s   0  sdac
STVS   vcm    tops   p1s   0  sdac
COFS   tops   bos    20p
ROFS   bos    bots   1k
CRFS   tops   brs    8p
RRFS   brs    bots   2.5k
CS2PS  out1ps vcm    1.25p
CS2NS  out1ns vcm    1.25p
CWPS   out1ps 0      1p
CWNS   out1ns 0      1p

* ------------------------------------------------------------------ long copy
IBL    ibl    0      10u
XL     sensel suml vcm out1pl out1nl ibl vcm cmsl cmsl p1l p1bl p1l p1bl p2l p2bl p2l p2bl reset resetb vddl 0 integrator1
RSNL   sensel sxl    1k
CSNL   sxl    0      20p
STPL   suml   topl   p2l   0  sdac
STVL   vcm    topl   p1l   0  sdac
COFL   topl   bol    20p
ROFL   bol    botl   1k
CRFL   topl   brl    8p
RRFL   brl    botl   2.5k
CS2PL  out1pl vcm    1.25p
CS2NL  out1nl vcm    1.25p
CWPL   out1pl 0      1p
CWNL   out1nl 0      1p

.control
save v(sums) v(out1ps) v(out1ns) v(out1pl) v(p2s) v(vcm) v(vdds) i(vdds)
tran 0.2n 3.71u

* settling at the end of the second integrating p2
meas tran v_short find v(out1ps) at=1498n
meas tran v_long  find v(out1pl) at=3698n
meas tran v_start find v(out1pl) at=1253n
let settling_pct = 100*abs(v_short - v_long)/abs(v_long - v_start)
let step_v = v_long - v_start

* excursions over p2, the three integrating phases
let p2on = v(p2s)/v(vdds)
let sum_hi  = v(sums)*p2on - 100*(1 - p2on)
let sum_lo  = v(sums)*p2on + 100*(1 - p2on)
let outp_hi = v(out1ps)*p2on - 100*(1 - p2on)
let outp_lo = v(out1ps)*p2on + 100*(1 - p2on)
let outn_hi = v(out1ns)*p2on - 100*(1 - p2on)
let outn_lo = v(out1ns)*p2on + 100*(1 - p2on)
meas tran sum_max   max sum_hi  from=755n to=2000n
meas tran sum_min   min sum_lo  from=755n to=2000n
meas tran out1p_max max outp_hi from=755n to=2000n
meas tran out1p_min min outp_lo from=755n to=2000n
meas tran out1n_max max outn_hi from=755n to=2000n
meas tran out1n_min min outn_lo from=755n to=2000n

* mirror error of OUT1N at the end of p1, where CS2 samples
let mirror = v(out1ps) + v(out1ns) - 2*v(vcm)
meas tran mirror_v find mirror at=1748n
let mirror_mv = 1000*mirror_v

* supply, one normal cycle with sensor charging
meas tran idd_a avg i(vdds) from=1005n to=1505n
let idd_ma = -1000*idd_a

echo "settling_pct = $&settling_pct"
echo "step_v = $&step_v"
echo "mirror_mv = $&mirror_mv"
echo "idd_ma = $&idd_ma"
.endc

.end
