first integrator settling, full-scale charge steps with the offset code matched to the sensor
* ------------------------------------------------------------------ parameters
* The offset code takes out the sensor's own charge as a conversion would
* (code 63 at 20 pF, 32 at 10 pF), so every step is Cref's full charge and the
* loop stays in range. At 10 pF with code 63 the first integrator overloads and
* the short and long runs take different bits.
.param csensor=20p fsample=2e6
.param period={1/fsample} code={min(63, floor(csensor/0.31p))}

.include cells/channel.spice
.include benches/channel_bench.spice
.include benches/channel_pins.spice

Xch SENSE SHIELD VSHIELD VCM CLK RESET_LV OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5
+ BIT_LV VDDA VDDL 0 channel
Cbit BIT_LV 0 10f

.csparam per={period}

* The first four integrating phases follow the reset window, from 3.5 to 4
* periods on. The quantizer holds BIT at 0 through the window, so Cref adds
* VDDA/2 of charge on top of the sensor's in the first, and the loop's own
* bits then step OUT1 both ways from several starting levels. Each step is
* taken across its own p2, from 10 ns before the hold phase ahead of it ends
* to a quarter period after the phase, once at the sample rate and once with
* every phase four times longer, which stands for the settled value. The
* worst of the four steps is the figure.
*
* Both runs read at the same times around each p2, so drift in hold never
* enters a step. At 85 C the switches on SENSE leak about 1 nA into SUM, and
* a reference ten times longer moved OUT1P by 0.13 mV a cycle more than the
* sample-rate run, which the comparison took for settling error. Four times
* is still 20 slow-corner time constants longer than the phase.
.control
save v(xch.out1p) v(xch.out1n) v(xch.sum) v(VCM)
let tstop = 7.3 * per
let tfrom = 3.5 * per
let tto = 7 * per
tran 1n $&tstop 0 1n uic
* waveform for the datasheet's settling curve (make plots), in the run folder only
wrdata settling_waveform.txt v(xch.out1p) v(xch.sum) v(VCM)
let k = 1
while k le 4
  let t_start = (2.5 + k) * per - 10n
  let t_end = (3.25 + k) * per
  meas tran vs FIND v(xch.out1p) AT=$&t_start
  meas tran ve FIND v(xch.out1p) AT=$&t_end
  let step_value = ve - vs
  set fast_$&k = "$&step_value"
  let k = k + 1
end
meas tran sum_min_v   MIN v(xch.sum)   FROM=$&tfrom TO=$&tto
meas tran sum_max_v   MAX v(xch.sum)   FROM=$&tfrom TO=$&tto
meas tran out1p_min_v MIN v(xch.out1p) FROM=$&tfrom TO=$&tto
meas tran out1n_min_v MIN v(xch.out1n) FROM=$&tfrom TO=$&tto
meas tran out1p_max_v MAX v(xch.out1p) FROM=$&tfrom TO=$&tto
meas tran out1n_max_v MAX v(xch.out1n) FROM=$&tfrom TO=$&tto
meas tran vcm_v       AVG v(VCM)       FROM=$&tfrom TO=$&tto
let peak = max(abs(out1p_max_v - vcm_v), abs(out1p_min_v - vcm_v))
echo "out1_peak_v = $&peak"
let read_delay = 0.25 * per
set delay_value = "$&read_delay"

let slow = 0.25 / per
alterparam fsample = $&slow
reset
let long_stop = 7 * per + $delay_value + 10n
set stop_value = "$&long_stop"
let k = 1
while k le 4
  let long_start = (2.5 + k) * per - 10n
  let long_end = (3 + k) * per + $delay_value
  set start_$&k = "$&long_start"
  set end_$&k = "$&long_end"
  let k = k + 1
end
tran 1n $stop_value 0 5n uic
meas tran s1 FIND v(xch.out1p) AT=$start_1
meas tran s2 FIND v(xch.out1p) AT=$start_2
meas tran s3 FIND v(xch.out1p) AT=$start_3
meas tran s4 FIND v(xch.out1p) AT=$start_4
meas tran e1 FIND v(xch.out1p) AT=$end_1
meas tran e2 FIND v(xch.out1p) AT=$end_2
meas tran e3 FIND v(xch.out1p) AT=$end_3
meas tran e4 FIND v(xch.out1p) AT=$end_4
let held = vector(5)
let held[1] = e1 - s1
let held[2] = e2 - s2
let held[3] = e3 - s3
let held[4] = e4 - s4
let fast_run = vector(5)
let fast_run[1] = $fast_1
let fast_run[2] = $fast_2
let fast_run[3] = $fast_3
let fast_run[4] = $fast_4

* A step whose sign or size differs between the runs means the loop took
* another bit in the long run, and the comparison would be void.
let error = 0
let mismatch = 0
let k = 1
while k le 4
  let step_long = held[k]
  let step_fast = fast_run[k]
  let error = max(error, 100 * abs(step_fast - step_long) / abs(step_long))
  if abs(step_fast - step_long) gt 0.1 * abs(step_long)
    let mismatch = 1
  end
  let k = k + 1
end
if mismatch eq 0
  echo "error_pct = $&error"
else
  echo "settling bench: the runs took different bits, no figure"
end
.endc
.end
