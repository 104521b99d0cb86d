* integrator1 noise charge per cycle in p1 and p2, density at SUM in p2 and reset

* ==============================================================================
* integrator1_noise.sp  integrator1 noise per phase for the model
* ==============================================================================

.param csensor = 10p

* 0.5 pF top-plate wire (Cwtop) in 0.31 pF DAC units
.param wire_units = 1.61

* ngspice refuses .noise under KLU, so the solver is pinned to Sparse.
.option sparse

* ------------------------------------------------------------------ supplies
VDD    vdda   0      {vdd}
VDDL   vddl   0      {vddl}
VCMS   vcms   0      {vdd/2}
RCM    vcms   vcm    5
CCM    vcm    0      100n

* ------------------------------------------------------------------ levels and references
VHI    hi     0      {vdd}
VLO    lo     0      0
VCODE  code   0      {vddl}
BTEMP  tempc  0      v = temper

* .noise needs an input source with an AC value. This one drives nothing, so
* only the output noise is read.
VNIN   nin    0      dc 0 ac 1

* CI1 unit, read at the corner
XCI1U  vcm    0      cap_cmim w=25.79u l=25.79u                  ; one CI1 unit, gives CI1 at the corner

* Every copy is the cell itself with its switches held and its own bias block.
* SUM and CMSENSE hold only capacitors outside reset, and take their DC point
* through 1 GH inductors as in integrator1_loop.sp: SUM from OUT1P, CMSENSE
* from a source that copies what the sense capacitors hold at DC. The
* inductors are open above a few hertz. Offset code 32 (OFFSET5 only); BIT
* high takes Cref to VSS in p2.

* ------------------------------------------------------------------ p1, integrator holding
Xbias1 ib1    ib1b   vdda   0 bias
XMLD1  ib1b   ib1b   vdda   vdda sg13_hv_pmos w=10u l=2u            ; ota2's diode as the IBIAS2 load
VIB1   ib1    ibs    0
XS     senses sums vcm out1ps out1ns ibs vcm cmss cmss hi lo hi lo lo hi lo hi lo hi vdda 0 integrator1
XDACS  sums   vcm    lo lo lo lo lo code hi hi lo hi lo lo hi lo hi vdda vddl 0 dac_array
RSNS   senses sxs    1k
CSNS   sxs    0      {csensor}
CS2PS  out1ps vcm    1.25p
CS2NS  out1ns vcm    1.25p
CWPS   out1ps 0      1p
CWNS   out1ns 0      1p
LSUMS  sums   out1ps 1G
LCMSS  cmss   cmdcs  1G
BCMSS  cmdcs  0      v = v(xs.vref) + (v(out1ps) + v(out1ns))/2 - v(vcm)

* ------------------------------------------------------------------ p1, DAC charge in units
* The idle bits keep their bottoms at VCM, but their tops move to SUM in p2
* like the others, so the charge they sample in p1 reaches CI1 as well.
* QPLATE is the whole charge of the shared top plate, correlations included.
BIDLE  qidle  0      v = (v(xdacs.top) - v(xdacs.bot0)) + 2*(v(xdacs.top) - v(xdacs.bot1))
+                      + 4*(v(xdacs.top) - v(xdacs.bot2)) + 8*(v(xdacs.top) - v(xdacs.bot3))
+                      + 16*(v(xdacs.top) - v(xdacs.bot4))
BPLATE qplate 0      v = v(qidle) + 32*(v(xdacs.top) - v(xdacs.bot5))
+                      + 26*(v(xdacs.top) - v(xdacs.botref)) + wire_units*v(xdacs.top)

* ------------------------------------------------------------------ p2, sensor dumped
Xbias2 ib2    ib2b   vdda   0 bias
XMLD2  ib2b   ib2b   vdda   vdda sg13_hv_pmos w=10u l=2u            ; ota2's diode as the IBIAS2 load
VIB2   ib2    ibd    0
XD     sensed sumd vcm out1pd out1nd ibd vcm cmsd cmsd lo hi lo hi hi lo hi lo lo hi vdda 0 integrator1
XDACD  sumd   vcm    lo lo lo lo lo code hi lo hi lo hi hi lo hi lo vdda vddl 0 dac_array
RSND   sensed sxd    1k
CSND   sxd    0      {csensor}
CLPD   out1pd 0      2.5p
CLND   out1nd 0      2.5p
* The density at SUM for the model is read here from 1 Hz. With 1 GH these
* paths rang near 5 Hz inside that table, so they are 1 TH, which puts the
* ring below 1 Hz.
LSUMD  sumd   out1pd 1T
LCMSD  cmsd   cmdcd  1T
BCMSD  cmdcd  0      v = v(xd.vref) + (v(out1pd) + v(out1nd))/2 - v(vcm)

* ------------------------------------------------------------------ reset, p1 held
Xbias3 ib3    ib3b   vdda   0 bias
XMLD3  ib3b   ib3b   vdda   vdda sg13_hv_pmos w=10u l=2u            ; ota2's diode as the IBIAS2 load
VIB3   ib3    ibr    0
XR     senser sumr vcm out1pr out1nr ibr vcm cmsr cmsr hi lo hi lo lo hi lo hi hi lo vdda 0 integrator1
RSNR   senser sxr    1k
CSNR   sxr    0      {csensor}
CSUMR  sumr   0      1.5p
CS2PR  out1pr vcm    1.25p
CS2NR  out1nr vcm    1.25p
CWPR   out1pr 0      1p
CWNR   out1nr 0      1p

.control

* ------------------------------------------------------------------ integration bounds
* p1 runs past the GHz pole of the top-plate wire with its VCM switch. p2
* starts at half the 2 MHz sample rate. Above it the noise of one cycle is
* independent of the next, and below it the model follows the density at SUM
* of the p2 copy, where the CMFB acts as in operation. The slow band ends at
* one 256-cycle conversion, 1/(256 x 0.5 us), and with the gap band it is
* only printed.
set p1_low_hz    = 1
set p1_high_hz   = 1e11
set p2_low_hz    = 1e6
set p2_high_hz   = 1e10
set slow_low_hz  = 1
set slow_high_hz = 7812.5
echo "p1_low_hz = $p1_low_hz"
echo "p1_high_hz = $p1_high_hz"
echo "p2_low_hz = $p2_low_hz"
echo "p2_high_hz = $p2_high_hz"
echo "slow_low_hz = $slow_low_hz"
echo "slow_high_hz = $slow_high_hz"

* ------------------------------------------------------------------ operating point
op
let sum_offset_v   = v(sumd) - v(vcm)
let out1n_offset_v = v(out1nd) - v(vcm)
let reset_offset_v = v(sumr) - v(vcm)
let ibias1_a       = -i(vib2)
let temp_k         = v(tempc) + 273.15
let c_sensor       = @csns[capacitance]
let c_unit         = @c.xdacs.xc5_00.c1[capacitance]
let ci1_f          = 40*@c.xci1u.c1[capacitance]
let ktc_sensor_c   = sqrt(1.380649e-23*temp_k*c_sensor)
echo "sum_offset_v = $&sum_offset_v"
echo "out1n_offset_v = $&out1n_offset_v"
echo "reset_offset_v = $&reset_offset_v"
echo "ibias1_a = $&ibias1_a"
echo "ci1_f = $&ci1_f"
echo "ktc_sensor_c = $&ktc_sensor_c"
set c_sensor = "$&c_sensor"
set c_unit   = "$&c_unit"
set ci1      = "$&ci1_f"

* ------------------------------------------------------------------ p1, sampled charge
noise v(sxs) vnin dec 20 $p1_low_hz $p1_high_hz
let q = onoise_total*$c_sensor
echo "noise_p1_sensor_c = $&q"
set q_sensor = "$&q"

* rppd and closed-switch densities at the lowest frequency
noise v(xdacs.top, xdacs.bot5) vnin dec 20 $p1_low_hz $p1_high_hz 1
let q = onoise_total*32*$c_unit
echo "noise_p1_offset_c = $&q"
set q_offset = "$&q"
setplot previous
let rppd_noise_density   = onoise_n.xdacs.xr5.nr1[0]
let switch_noise_density = onoise_n.xdacs.xmv5.nsg13_hv_nmos[0]
echo "rppd_noise_density = $&rppd_noise_density"
echo "switch_noise_density = $&switch_noise_density"

noise v(xdacs.top, xdacs.botref) vnin dec 20 $p1_low_hz $p1_high_hz
let q = onoise_total*26*$c_unit
echo "noise_p1_reference_c = $&q"
set q_reference = "$&q"

noise v(qidle) vnin dec 20 $p1_low_hz $p1_high_hz
let q = onoise_total*$c_unit
echo "noise_p1_idle_c = $&q"
set q_idle = "$&q"

noise v(qplate) vnin dec 20 $p1_low_hz $p1_high_hz
let q = onoise_total*$c_unit
let noise_p1_plate_c = sqrt(q^2 + $q_sensor^2)
echo "noise_p1_plate_c = $&noise_p1_plate_c"

* sum over the capacitors, printed beside the plate figure that the model takes
let noise_p1_c = sqrt($q_sensor^2 + $q_offset^2 + $q_reference^2 + $q_idle^2)
echo "noise_p1_c = $&noise_p1_c"

* ------------------------------------------------------------------ p2, charge on CI1
* CI1 holds CI1 x (OUT1P - SUM). Above the loop bandwidth SUM moves with
* OUT1P, and that common part leaves CI1's charge alone, so OUT1P is read
* against SUM. The reading against VCM is printed beside it.
noise v(out1pd, sumd) vnin dec 20 $p2_low_hz $p2_high_hz
let noise_p2_c = onoise_total*$ci1
echo "noise_p2_c = $&noise_p2_c"

noise v(out1pd, vcm) vnin dec 20 $p2_low_hz $p2_high_hz
let noise_p2_out1p_c = onoise_total*$ci1
echo "noise_p2_out1p_c = $&noise_p2_out1p_c"

* ------------------------------------------------------------------ p2, input-referred
noise v(sumd, vcm) vnin dec 20 $slow_low_hz $slow_high_hz
let noise_slow_v = onoise_total
echo "noise_slow_v = $&noise_slow_v"

* band between slow and p2
noise v(sumd, vcm) vnin dec 20 $slow_high_hz $p2_low_hz
let noise_gap_v = onoise_total
echo "noise_gap_v = $&noise_gap_v"

* ------------------------------------------------------------------ p2, density at SUM for the model
noise v(sumd, vcm) vnin dec 10 $slow_low_hz $p2_low_hz
setplot previous
let noise_points = length(onoise_spectrum)
echo "noise_points = $&noise_points"
let index = 0
while index < noise_points
  let point_hz      = frequency[index]
  let point_density = onoise_spectrum[index]
  echo "noise_frequency_$&index = $&point_hz"
  echo "noise_density_$&index = $&point_density"
  let index = index + 1
end

* ------------------------------------------------------------------ reset, input-referred
* CMSENSE sits on VREF here and OUT1N on VCM, so VREF's noise reaches SUM
* differentially. The model takes this band only for the level held just
* after reset.
noise v(sumr, vcm) vnin dec 20 $slow_low_hz $p2_low_hz
let noise_reset_v = onoise_total
echo "noise_reset_v = $&noise_reset_v"

noise v(sumr, vcm) vnin dec 10 $slow_low_hz $p2_low_hz
setplot previous
let reset_points = length(onoise_spectrum)
echo "reset_points = $&reset_points"
let index = 0
while index < reset_points
  let point_hz      = frequency[index]
  let point_density = onoise_spectrum[index]
  echo "reset_frequency_$&index = $&point_hz"
  echo "reset_density_$&index = $&point_density"
  let index = index + 1
end
.endc

.end
