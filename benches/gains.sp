jonquil-touch ota1 and ota2 open-loop gain over the output swing
* ==============================================================================
* gains.sp  ota1 and ota2 gain against output level
* ==============================================================================

* Each integrator is the cell itself with its switches held in hold (p1),
* its DC point set through 1 GH inductors, and a DC source in that path that
* moves the output while both inputs stay near VCM. The gain at each level
* is read at 10 Hz, where the inductors are open.

.param lbig = 1e9

* ------------------------------------------------------------------ supplies
VDD    vdda   0      {vdd}
VCMS   vcms   0      {vdd/2}
RCM    vcms   vcm    5
CCM    vcm    0      100n
VHI    hi     0      {vdd}
VLO    lo     0      0

* ------------------------------------------------------------------ bias
Xbias  ibias1 ibias2 vdda   0 bias

* ------------------------------------------------------------------ ota1 in integrator1, hold
* SUM is held at OUT1P plus VSH1, so OUT1P sits near VCM - VSH1.
VIN1   inp1   vcm    dc 0 ac 1
X1     sense1 sum1 vcm out1p out1n ibias1 inp1 cms1 cms1 hi lo hi lo lo hi lo hi lo hi vdda 0 integrator1
CSUM1  sum1   0      1.5p
CS2P1  out1p  vcm    1.25p
CS2N1  out1n  vcm    1.25p
LSUM1  sum1   sh1    {lbig}
VSH1   sh1    out1p  0
LCMS1  cms1   cmdc1  {lbig}
BCMS1  cmdc1  0      v = v(x1.vref) + (v(out1p) + v(out1n))/2 - v(vcm)

* ------------------------------------------------------------------ ota2 in integrator2, hold
* Each network node is tied to the opposite output through VSH2, so
* OUT2P - OUT2N sits near VSH2.
Vo1p   in2p   0      {vdd/2}
Vo1n   in2n   0      {vdd/2}
X2     in2p in2n out2p out2n lo hi vcm ibias2 netp netn inp2 inn2 cmfb2 cmfb2
+      hi lo hi lo lo hi lo hi lo hi vdda 0 integrator2
Cqp    out2p  0      0.55p
Cqn    out2n  0      0.55p
Ldcp   shp    netp   {lbig}
Ldcn   shn    netn   {lbig}
VSH2P  shp    out2n  0
VSH2N  out2p  shn    0
Lbrp   netp   inp2   {lbig}
Lbrn   netn   inn2   {lbig}
Cinp   inp2   injp   1
Cinn   inn2   injn   1
Vinjp  injp   0      dc 0 ac 0.5
Vinjn  injn   0      dc 0 ac -0.5
Bcm2   cmdc2  0      v = v(x2.vbcm) + (v(out2p) + v(out2n))/2 - v(vcm)
Lcm2   cmdc2  cmfb2  {lbig}

.control
save all
let index = 0
foreach shift -1.4 -1.3 -1.2 -1.1 -1.0 -0.9 -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alter vsh1 dc = $shift
  alter vsh2p dc = $shift
  alter vsh2n dc = $shift
  op
  let level1 = v(out1p) - v(vcm)
  let level2 = v(out2p) - v(out2n)
  echo "gain1_level_$&index = $&level1"
  echo "gain2_level_$&index = $&level2"
  ac lin 1 10 10
  let gain1 = mag(v(out1p)/(v(inp1) - v(sum1)))
  let gain2 = mag((v(out2p) - v(out2n))/(v(inp2) - v(inn2)))
  echo "gain1_value_$&index = $&gain1"
  echo "gain2_value_$&index = $&gain2"
  let index = index + 1
end
echo "gain_points = $&index"
.endc
.end
