* integrator2_loop: loop gain of integrator2 in p2 and p1
* ==============================================================================
* integrator2_loop.sp  loop gain of the second integrator
* ==============================================================================

.param vcm    = {vdd/2}
.param lbig   = 1e12
.param cbig   = 1

* ------------------------------------------------------------------ supplies
Vdda   vdda   0      {vdd}
Vcm    vcmsrc 0      {vcm}
Rcm    vcmsrc vcm    2
Ccm    vcm    0      100n
Ibias2 ibias2 0      10u

* ------------------------------------------------------------------ phases held in p2
Vp1    p1     0      0
Vp1b   p1b    0      {vdd}
Vp1d   p1d    0      0
Vp1db  p1db   0      {vdd}
Vp2    p2     0      {vdd}
Vp2b   p2b    0      0
Vp2d   p2d    0      {vdd}
Vp2db  p2db   0      0
Vrst   reset  0      0
Vrstb  resetb 0      {vdd}
Vbit   bit    0      {vdd}
Vbitb  bitb   0      0
Vo1p   out1p  0      {vcm}
Vo1n   out1n  0      {vcm}

* ------------------------------------------------------------------ integrator2 in p2
* The cell itself, with its loops opened at its own ports: the OTA inputs
* (inp2, inn2) against the capacitor network (netp, netn), and the CMFB gate
* (cmfbg) against the sense node (cmfb).
Xdut   out1p out1n out2p out2n bit bitb vcm ibias2 netp netn inp2 inn2 cmfb cmfbg
+      p1 p1b p1d p1db p2 p2b p2d p2db reset resetb vdda 0 integrator2

* quantizer input and wiring
Cqp    out2p  0      50f
Cqn    out2n  0      50f
Cwp    out2p  0      0.5p
Cwn    out2n  0      0.5p

* ------------------------------------------------------------------ DC paths
* The network nodes and the CMFB node hold only capacitors in p2. Their DC
* point comes through inductors that are open at AC: unity feedback on the
* network, and the steady-state CMFB level VBCM + (output common mode - VCM).
Ldcp   out2n  netp   {lbig}
Ldcn   out2p  netn   {lbig}
Bcmdc  cmfbdc 0      v = v(xdut.vbcm)+(v(out2p)+v(out2n))/2-v(vcm)
Ldcc   cmfbdc cmfb   {lbig}

* ------------------------------------------------------------------ loop breaks
Lbrp   netp   inp2   {lbig}
Lbrn   netn   inn2   {lbig}
Lbrc   cmfb   cmfbg  {lbig}
Cinp   inp2   injp   {cbig}
Cinn   inn2   injn   {cbig}
Cinc   cmfbg  injc   {cbig}
Vinjp  injp   0      dc 0 ac 0.5
Vinjn  injn   0      dc 0 ac -0.5
Vinjc  injc   0      dc 0 ac 0

.control
save v(out2p) v(out2n) v(netp) v(netn) v(inp2) v(inn2) v(cmfb) v(cmfbg) v(vcm)
op
let vocm = (v(out2p)+v(out2n))/2
let vod = v(out2p)-v(out2n)
echo "out_cm_v = $&vocm"
echo "out_diff_mv = $&vod"

* ------------------------------------------------------------------ p2, differential
ac dec 40 10 2g
let loopd = -(v(netp)-v(netn))/(v(inp2)-v(inn2))
let loopd_db = db(loopd)
let loopd_ph = 180/pi*cph(loopd)
let ota_db = db((v(out2p)-v(out2n))/(v(inp2)-v(inn2)))
meas ac ugf_d when loopd_db=0
meas ac ph_d find loopd_ph at=ugf_d
meas ac gain_dc find ota_db at=100
let pm_d = 180+ph_d
let ugf_d_mhz = ugf_d/1e6
set pm_p2 = $&pm_d
set ugf_p2 = $&ugf_d_mhz
set gain_p2 = $&gain_dc

* ------------------------------------------------------------------ p2, common mode
alter vinjp ac = 0
alter vinjn ac = 0
alter vinjc ac = 1
ac dec 40 10 2g
let loopc = -v(cmfb)/v(cmfbg)
let loopc_db = db(loopc)
let loopc_ph = 180/pi*cph(loopc)
meas ac ugf_c when loopc_db=0
meas ac ph_c find loopc_ph at=ugf_c
let pm_c = 180+ph_c
let ugf_c_mhz = ugf_c/1e6
set cm_pm_p2 = $&pm_c
set cm_ugf_p2 = $&ugf_c_mhz

* ------------------------------------------------------------------ p1, common mode
* In p1 the OTA holds on CI2 alone and the refresh capacitors join the
* CMFB node, so both loops are checked there too.
let vsupply = @vdda[dc]
set vs = $&vsupply
alter vp1 dc = $vs
alter vp1b dc = 0
alter vp1d dc = $vs
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2b dc = $vs
alter vp2d dc = 0
alter vp2db dc = $vs
ac dec 40 10 2g
let loopc = -v(cmfb)/v(cmfbg)
let loopc_db = db(loopc)
let loopc_ph = 180/pi*cph(loopc)
meas ac ugf_c when loopc_db=0
meas ac ph_c find loopc_ph at=ugf_c
let pm_c = 180+ph_c
let ugf_c_mhz = ugf_c/1e6
set cm_pm_p1 = $&pm_c
set cm_ugf_p1 = $&ugf_c_mhz

* ------------------------------------------------------------------ p1, differential
alter vinjp ac = 0.5
alter vinjn ac = -0.5
alter vinjc ac = 0
ac dec 40 10 2g
let loopd = -(v(netp)-v(netn))/(v(inp2)-v(inn2))
let loopd_db = db(loopd)
let loopd_ph = 180/pi*cph(loopd)
let ota_db = db((v(out2p)-v(out2n))/(v(inp2)-v(inn2)))
meas ac ugf_d when loopd_db=0
meas ac ph_d find loopd_ph at=ugf_d
meas ac gain_dc find ota_db at=100
let pm_d = 180+ph_d
let ugf_d_mhz = ugf_d/1e6
set pm_p1 = $&pm_d
set ugf_p1 = $&ugf_d_mhz

* ------------------------------------------------------------------ figures
let pm_a = $pm_p2
let pm_b = $pm_p1
let cm_a = $cm_pm_p2
let cm_b = $cm_pm_p1
let pm_low = pm_a*(pm_a le pm_b) + pm_b*(pm_a gt pm_b)
let cm_low = cm_a*(cm_a le cm_b) + cm_b*(cm_a gt cm_b)
echo "phase_margin_deg = $&pm_low"
echo "cm_phase_margin_deg = $&cm_low"
echo "p2_phase_margin = $pm_p2"
echo "p1_phase_margin = $pm_p1"
echo "p2_cm_phase_margin = $cm_pm_p2"
echo "p1_cm_phase_margin = $cm_pm_p1"
echo "ugf_mhz = $ugf_p2"
echo "p1_ugf_mhz = $ugf_p1"
echo "cm_ugf_mhz = $cm_ugf_p2"
echo "p1_cm_ugf_mhz = $cm_ugf_p1"
echo "gain_db = $gain_p2"
.endc

.end
