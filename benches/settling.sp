first integrator settling, full-scale charge steps at three sensors with their offset codes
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

.csparam per={period} sensor={csensor} offset_code={code}

* The first four integrating phases follow the reset window, from 3.5 to 4
* periods on. The quantizer holds BIT at 0 through the window, so Cref adds
* VDDA/2 of charge on top of the sensor's in the first, and the loop's own
* bits then step OUT1 both ways from several starting levels. Each step is
* taken across its own p2, from 10 ns before the hold phase ahead of it ends
* to a quarter period after the phase, once at the sample rate and once with
* every phase four times longer, which stands for the settled value.
*
* Both runs read at the same times around each p2, so drift in hold never
* enters a step. At 85 C the switches on SENSE leak about 1 nA into SUM, and
* a reference ten times longer moved OUT1P by 0.13 mV a cycle more than the
* sample-rate run, which the comparison took for settling error. Four times
* is still 20 slow-corner time constants longer than the phase.
*
* Below code 63 some offset bits are idle, and their bottom plates follow the
* dip of SUM in p2. Where the row's own code is 63 the steps are taken again
* with half and a quarter of its sensor, each at its own code (32 and 16 from
* 20 pF). The figure is the worst step of all sensors, and the waveform is
* written for the row's sensor alone.
.control
save v(xch.out1p) v(xch.out1n) v(xch.sum) v(VCM)
save v(OFFSET0) v(OFFSET1) v(OFFSET2) v(OFFSET3) v(OFFSET4) v(OFFSET5)

* ------------------------------------------------------------------ row values
* Vectors do not outlive the next tran, so every value kept across runs is a
* string variable.
set row_sensor = "$&sensor"
let row_rate_value = 1 / per
set row_rate = "$&row_rate_value"
let read_delay = 0.25 * per
set delay_value = "$&read_delay"
set worst_error = 0
set mismatch = 0
set sum_min = 100
set sum_max = -100
set out1p_min = 100
set out1n_min = 100
set out1p_max = -100
set out1n_max = -100
set peak_max = 0
set divisors = ( 1 )
if offset_code ge 63
  set divisors = ( 1 2 4 )
end

foreach divisor $divisors
  let sensor_value = $row_sensor / $divisor
  alterparam csensor = $&sensor_value

  * ---------------------------------------------------------------- sample-rate run
  alterparam fsample = $row_rate
  reset
  let tstop = 7.3 * per
  tran 1n $&tstop 0 1n uic
  if $divisor eq 1
    * waveform for the datasheet's settling curve (make plots), in the run folder only
    wrdata settling_waveform.txt v(xch.out1p) v(xch.sum) v(VCM)
  end
  let k = 1
  while k le 4
    let read_from = (2.5 + k) * per - 10n
    let read_to = (3 + k) * per + $delay_value
    meas tran step_from FIND v(xch.out1p) AT=$&read_from
    meas tran step_to   FIND v(xch.out1p) AT=$&read_to
    let step_value = step_to - step_from
    set fast_$&k = "$&step_value"
    let k = k + 1
  end

  * offset code as applied on the pins
  let pin_code = (mean(v(OFFSET0)) gt 0.5) + 2 * (mean(v(OFFSET1)) gt 0.5)
  let pin_code = pin_code + 4 * (mean(v(OFFSET2)) gt 0.5) + 8 * (mean(v(OFFSET3)) gt 0.5)
  let pin_code = pin_code + 16 * (mean(v(OFFSET4)) gt 0.5) + 32 * (mean(v(OFFSET5)) gt 0.5)
  set sensor_label = "$&sensor"
  set code_label = "$&pin_code"

  * swing over the four steps
  let tfrom = 3.5 * per
  let tto = 7 * per
  meas tran sum_low    MIN v(xch.sum)   FROM=$&tfrom TO=$&tto
  meas tran sum_high   MAX v(xch.sum)   FROM=$&tfrom TO=$&tto
  meas tran out1p_low  MIN v(xch.out1p) FROM=$&tfrom TO=$&tto
  meas tran out1n_low  MIN v(xch.out1n) FROM=$&tfrom TO=$&tto
  meas tran out1p_high MAX v(xch.out1p) FROM=$&tfrom TO=$&tto
  meas tran out1n_high MAX v(xch.out1n) FROM=$&tfrom TO=$&tto
  meas tran vcm_level  AVG v(VCM)       FROM=$&tfrom TO=$&tto
  let worst = min($sum_min, sum_low)
  set sum_min = "$&worst"
  let worst = max($sum_max, sum_high)
  set sum_max = "$&worst"
  let worst = min($out1p_min, out1p_low)
  set out1p_min = "$&worst"
  let worst = min($out1n_min, out1n_low)
  set out1n_min = "$&worst"
  let worst = max($out1p_max, out1p_high)
  set out1p_max = "$&worst"
  let worst = max($out1n_max, out1n_high)
  set out1n_max = "$&worst"
  let peak = max(abs(out1p_high - vcm_level), abs(out1p_low - vcm_level))
  let worst = max($peak_max, peak)
  set peak_max = "$&worst"

  * ---------------------------------------------------------------- reference run
  let slow = 0.25 / per
  alterparam fsample = $&slow
  reset
  let long_stop = 7 * per + $delay_value + 10n
  tran 1n $&long_stop 0 5n uic
  let fast_steps = vector(4)
  let fast_steps[0] = $fast_1
  let fast_steps[1] = $fast_2
  let fast_steps[2] = $fast_3
  let fast_steps[3] = $fast_4
  let long_steps = vector(4)
  let k = 1
  while k le 4
    let read_from = (2.5 + k) * per - 10n
    let read_to = (3 + k) * per + $delay_value
    meas tran step_from FIND v(xch.out1p) AT=$&read_from
    meas tran step_to   FIND v(xch.out1p) AT=$&read_to
    let step_value = step_to - step_from
    let long_steps[k - 1] = step_value
    set long_$&k = "$&step_value"
    let k = k + 1
  end

  * A step whose sign or size differs between the runs means the loop took
  * another bit in the long run, and the comparison would be void.
  let error = 0
  let differs = 0
  let k = 0
  while k lt 4
    let step_fast = fast_steps[k]
    let step_long = long_steps[k]
    let error = max(error, 100 * abs(step_fast - step_long) / abs(step_long))
    if abs(step_fast - step_long) gt 0.1 * abs(step_long)
      let differs = 1
    end
    let k = k + 1
  end
  let worst = max($worst_error, error)
  set worst_error = "$&worst"
  if differs eq 1
    set mismatch = 1
    echo "settling bench: $sensor_label F, code $code_label, the runs took different bits"
  end
  echo "settling bench: $sensor_label F, code $code_label, steps $fast_1 $fast_2 $fast_3 $fast_4 V"
  echo "settling bench: $sensor_label F, settled $long_1 $long_2 $long_3 $long_4 V, error $&error %"
end

* ------------------------------------------------------------------ figures
echo "sum_min_v = $sum_min"
echo "sum_max_v = $sum_max"
echo "out1p_min_v = $out1p_min"
echo "out1n_min_v = $out1n_min"
echo "out1p_max_v = $out1p_max"
echo "out1n_max_v = $out1n_max"
echo "out1_peak_v = $peak_max"
if $mismatch eq 0
  echo "error_pct = $worst_error"
else
  echo "settling bench: the runs took different bits, no figure"
end
.endc
.end
