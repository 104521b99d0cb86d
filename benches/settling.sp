first integrator settling, full-scale charge step on a 20 pF sensor at code 63
* ------------------------------------------------------------------ parameters
.param csensor=20p fsample=2e6
.param period={1/fsample} code=63

* ------------------------------------------------------------------ supplies
* The transient starts with every inner node at zero (uic), because the phase
* generator's non-overlap loops have no reliable DC operating point. The
* 100 nF reservoirs start charged, so VCM does not lag by their 500 ns.
Vdda   VDDA    0 {vdd}
Vddl   VDDL    0 {vddl}
Vcm    vcm_src 0 {vdd/2}
Rcm    vcm_src VCM 5
Ccm    VCM 0 100n IC={vdd/2}

* ------------------------------------------------------------------ sensor, 1 kohm trace
Rtrace SENSE SNS 1k
Csense SNS 0 {csensor}

* ------------------------------------------------------------------ clock and reset, 1.2 V through 100 ohm
Vclk   clk_src 0 PULSE(0 {vddl} 0 1n 1n {period/2-1n} {period})
Rclk   clk_src CLK 100
Vrst   rst_src 0 PWL(0 0 {2*period+20n} 0 {2*period+21n} {vddl} {3*period+20n} {vddl} {3*period+21n} 0)
Rrst   rst_src RESET_LV 100

* offset code 63 and BIT = 1: Cref to VSS on top of the sensor's charge
Vbit   BIT  0 {vdd}
Vbitb  BITB 0 0
Vo0 OFFSET0 0 {vddl}
Vo1 OFFSET1 0 {vddl}
Vo2 OFFSET2 0 {vddl}
Vo3 OFFSET3 0 {vddl}
Vo4 OFFSET4 0 {vddl}
Vo5 OFFSET5 0 {vddl}

* ------------------------------------------------------------------ blocks
Xphase CLK RESET_LV P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH RESET RESETB VDDA VDDL 0 phase_generator
Xbias  IBIAS1 IBIAS2 VDDA 0 bias
Xint1  SENSE SUM VCM OUT1P OUT1N IBIAS1 P1 P1B P1D P1DB P2 P2B P2D P2DB RESET RESETB VDDA 0 integrator1
Xdac   SUM VCM OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 BIT
+      P1 P1B P1D P1DB P2 P2B P2D P2DB VDDA VDDL 0 dac_array
Xint2  OUT1P OUT1N OUT2P OUT2N BIT BITB VCM IBIAS2 P1 P1B P1D P1DB P2 P2B P2D P2DB
+      RESET RESETB VDDA 0 integrator2

.csparam per={period}

* The integrating p2 is the one after the reset window, from 3.5 to 4 periods.
* Its result is read in the following hold phase, once at the sample rate and
* once with every phase ten times longer, which stands for the settled value.
* Both are read the same time after the phase ends, so drift in hold cancels.
.control
save v(OUT1P) v(OUT1N) v(SUM) v(VCM)
let tstop = 4.5 * per
let tread = 4.25 * per
let tbefore = 3.25 * per
let tfrom = 3.5 * per
let tto = 4 * per
tran 1n $&tstop 0 1n uic
meas tran normal FIND v(OUT1P) AT=$&tread
meas tran sum_min_v   MIN v(SUM)   FROM=$&tfrom TO=$&tto
meas tran sum_max_v   MAX v(SUM)   FROM=$&tfrom TO=$&tto
meas tran out1p_min_v MIN v(OUT1P) FROM=$&tfrom TO=$&tto
meas tran out1n_min_v MIN v(OUT1N) FROM=$&tfrom TO=$&tto
meas tran out1p_max_v MAX v(OUT1P) FROM=$&tfrom TO=$&tto
meas tran out1n_max_v MAX v(OUT1N) FROM=$&tfrom TO=$&tto
meas tran vcm_v       AVG v(VCM)   FROM=$&tfrom TO=$&tto
let peak = max(abs(out1p_max_v - vcm_v), abs(out1p_min_v - vcm_v))
echo "out1_peak_v = $&peak"
set normal_value = "$&normal"
let read_delay = 0.25 * per
set delay_value = "$&read_delay"

let slow = 0.1 / per
alterparam fsample = $&slow
reset
let tstop = 4 * per + $delay_value + 10n
let tread = 4 * per + $delay_value
let tbefore = 3.5 * per - 10n
tran 1n $&tstop 0 1n uic
meas tran held FIND v(OUT1P) AT=$&tread
meas tran before FIND v(OUT1P) AT=$&tbefore
let error = 100 * abs($normal_value - held) / abs(held - before)
echo "error_pct = $&error"
.endc
.end
