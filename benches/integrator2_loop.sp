* integrator2_loop: loop gain of integrator2 in p2 and p1
* ==============================================================================
* integrator2_loop.sp  loop gain of the second integrator
* ==============================================================================

.param vcm    = {vdd/2}
.param lbig   = 1e12

* The loop gains are read against the injected node's own voltage, so the
* injection capacitors need not be ideal. Keep them near 1 nF, because a 1 F
* capacitor's admittance (1e10 S at 2 GHz) sits 22 decades above rshunt and
* left the p2 common-mode loop gain numerically noisy at ss and -40 C.
.param cbig   = 1n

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

* ------------------------------------------------------------------ operating point
op
let vocm = (v(out2p)+v(out2n))/2
let vod = 1000*(v(out2p)-v(out2n))
echo "out_cm_v = $&vocm"
echo "out_diff_mv = $&vod"
let vsupply = @vdda[dc]
set vs = $&vsupply

* ------------------------------------------------------------------ p2
ac dec 40 10 2g
let loop = -(v(netp)-v(netn))/(v(inp2)-v(inn2))
let ota = (v(out2p)-v(out2n))/(v(inp2)-v(inn2))
set p2_diff = $curplot

alter vinjp ac = 0
alter vinjn ac = 0
alter vinjc ac = 1
ac dec 40 10 2g
let loop = -v(cmfb)/v(cmfbg)
set p2_cm = $curplot

* ------------------------------------------------------------------ p1
* In p1 the OTA holds on CI2 alone and the refresh capacitors join the
* CMFB node, so both loops are checked there too.
alter vp1 dc = $vs
alter vp1b dc = 0
alter vp1d dc = $vs
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2b dc = $vs
alter vp2d dc = 0
alter vp2db dc = $vs
ac dec 40 10 2g
let loop = -v(cmfb)/v(cmfbg)
set p1_cm = $curplot

alter vinjp ac = 0.5
alter vinjn ac = -0.5
alter vinjc ac = 0
ac dec 40 10 2g
let loop = -(v(netp)-v(netn))/(v(inp2)-v(inn2))
set p1_diff = $curplot

* ------------------------------------------------------------------ crossovers
* A margin is read only where the gain crosses 0 dB exactly once and the
* phase moves less than 10 degrees a point (40 points a decade) within a
* decade of the crossover. Otherwise nothing is printed under its name.
* Each state has its own meas names, because a failed meas keeps an older
* value.
let ota_db = db({$p2_diff}.ota)
meas ac gain_dc find ota_db at=100
let loop_p2_diff = {$p2_diff}.loop
let loop_p2_cm = {$p2_cm}.loop
let loop_p1_cm = {$p1_cm}.loop
let loop_p1_diff = {$p1_diff}.loop
let npoints = length(frequency)
let freq = real(frequency)
foreach state p2_diff p2_cm p1_diff p1_cm
  let loop_db = db(loop_$state)
  let loop_ph = 180/pi*cph(loop_$state)
  let above = loop_db gt 0
  let crossings = mean(abs(above[1,npoints-1]-above[0,npoints-2]))*(npoints-1)
  set read_$state = 0
  if (crossings eq 1)*(above[0] eq 1)
    meas ac ugf_$state when loop_db=0
    meas ac phase_$state find loop_ph at=ugf_$state
    let ugf = ugf_$state
    let near = (freq[0,npoints-2] gt ugf/10)*(freq[0,npoints-2] lt ugf*10)
    let step = vecmax(abs(loop_ph[1,npoints-1]-loop_ph[0,npoints-2])*near)
    if step lt 10
      let pm = 180+phase_$state
      let ugf_mhz = ugf/1e6
      set read_$state = 1
      set pm_$state = $&pm
      echo "margin_deg_$state = $&pm"
      echo "crossover_mhz_$state = $&ugf_mhz"
    else
      echo "$state loop gain unreadable: phase steps of $&step degrees near $&ugf Hz"
    end
  else
    echo "$state loop gain unreadable: $&crossings crossings of 0 dB"
  end
end

* ------------------------------------------------------------------ figures
if $read_p2_diff * $read_p1_diff
  let pm_a = $pm_p2_diff
  let pm_b = $pm_p1_diff
  let pm_low = pm_a*(pm_a le pm_b) + pm_b*(pm_a gt pm_b)
  echo "phase_margin_deg = $&pm_low"
end
if $read_p2_cm * $read_p1_cm
  let cm_a = $pm_p2_cm
  let cm_b = $pm_p1_cm
  let cm_low = cm_a*(cm_a le cm_b) + cm_b*(cm_a gt cm_b)
  echo "cm_phase_margin_deg = $&cm_low"
end
echo "gain_db = $&gain_dc"
.endc

.end
