first integrator settling, full-scale charge steps at three sensors with their offset codes
* ------------------------------------------------------------------ parameters
* The offset code takes out the sensor's own charge as a conversion would
* (code 63 at 20 pF, 32 at 10 pF), so every step is Cref's full charge and the
* loop stays in range.
.param csensor=20p fsample=2e6 stretch=250n
.param period={1/fsample} code={min(63, floor(csensor/0.31p))}

.include cells/channel.spice
.include benches/channel_bench.spice
.include benches/channel_pins.spice

Xch SENSE SHIELD VSHIELD VCM CLK RESET_LV OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5
+ BIT_LV VDDA VDDL 0 channel
Cbit BIT_LV 0 10f

.csparam per={period} sensor={csensor} offset_code={code} clock_high={vddl} hold={stretch}

* The first four integrating phases (p2, CLK low) follow the reset window,
* from 3.5 to 4 periods on. The quantizer holds BIT at 0 through the window,
* so Cref adds VDDA/2 of charge on top of the sensor's in the first, and the
* loop's own bits then step OUT1 both ways from several starting levels.
*
* One transient gives both readings of each step. CLK stays low for stretch
* more in each of the four measured p2, so until the moment where CLK would
* have risen the run is the sample-rate run: the circuit cannot know that the
* phase will last longer. Each step is read on OUT1P from 10 ns before the
* hold phase ahead of it ends to that moment, the end of a p2 at the sample
* rate, and again to the end of the held p2, which stands for the settled
* value; the error is their difference over the settled step. Both readings
* are taken inside p2, where the phase generator has not yet begun to open
* its switches, so the charge that the switches leave as they open enters
* neither. Reading at the clock edge leaves out the phase generator's delay
* after it, a few ns more of p2 that a conversion has.
*
* At the slow corner a step ends its 240 ns p2 with a time constant of 20 to
* 27 ns, so 250 ns more leaves about e^-9 of that error. A slower part still
* moves the last half of a held p2 by a few thousandths of a % of a step, and
* the bench prints the worst of it with the figure. At 85 C the switches on
* SENSE leak about 1 nA into SUM, about 25 uV a microsecond on OUT1P in p2, so
* stretch is kept short: 250 ns adds about 7 uV, 0.002 % of a step.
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
set hold_value = "$&hold"
set worst_error = 0
set worst_tail = 0
set incomplete = 0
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
  reset
  destroy all

  * ---------------------------------------------------------------- clock
  * The bench's PULSE as a PWL with 1 ns edges, where cycles 3 to 6 hold
  * their p2, so each later edge moves by hold for every held p2 before it.
  let clock_wave = vector(72)
  let cycle = 0
  while cycle lt 9
    let edge = cycle * per + hold * max(0, min(cycle - 3, 4))
    let index = 8 * cycle
    let clock_wave[index] = edge
    let clock_wave[index + 1] = 0
    let clock_wave[index + 2] = edge + 1n
    let clock_wave[index + 3] = clock_high
    let clock_wave[index + 4] = edge + 0.5 * per
    let clock_wave[index + 5] = clock_high
    let clock_wave[index + 6] = edge + 0.5 * per + 1n
    let clock_wave[index + 7] = 0
    let cycle = cycle + 1
  end
  alter @vclk[pwl] = clock_wave

  * ---------------------------------------------------------------- transient
  * A failed meas keeps the last value it read, so a transient that stops
  * short or saves no OUT1P voids the bench instead of its reads.
  let tstop = 7.3 * per + 4 * hold
  let end_time = 0
  let out1p_points = 0
  tran 1n $&tstop 0 1n uic
  let end_time = time[length(time) - 1]
  let out1p_points = length(v(xch.out1p))
  if end_time lt tstop - 1n | out1p_points lt 2
    set incomplete = 1
    set sensor_label = "$&sensor"
    echo "settling bench: $sensor_label F, the run stopped short or lost OUT1P"
  end
  if $divisor eq 1
    * waveform for the datasheet's settling curve (make plots), in the run folder only
    wrdata settling_waveform.txt v(xch.out1p) v(xch.sum) v(VCM)
  end

  * ---------------------------------------------------------------- steps
  let fast_steps = vector(4)
  let long_steps = vector(4)
  let tails = vector(4)
  let k = 1
  while k le 4
    let read_from = (2.5 + k) * per + (k - 1) * hold - 10n
    let read_fast = (3 + k) * per + (k - 1) * hold
    let read_long = read_fast + hold
    let tail_from = read_long - 0.5 * hold
    meas tran step_from  FIND v(xch.out1p) AT=$&read_from
    meas tran step_fast  FIND v(xch.out1p) AT=$&read_fast
    meas tran step_long  FIND v(xch.out1p) AT=$&read_long
    meas tran tail_start FIND v(xch.out1p) AT=$&tail_from
    let fast_steps[k - 1] = step_fast - step_from
    let long_steps[k - 1] = step_long - step_from
    let tails[k - 1] = 100 * abs(step_long - tail_start) / abs(step_long - step_from)
    let value = step_fast - step_from
    set fast_$&k = "$&value"
    let value = step_long - step_from
    set long_$&k = "$&value"
    let value = tails[k - 1]
    set tail_$&k = "$&value"
    let k = k + 1
  end
  let errors = 100 * abs(fast_steps - long_steps) / abs(long_steps)
  let error = vecmax(errors)
  let worst = max($worst_error, error)
  set worst_error = "$&worst"
  let worst = max($worst_tail, vecmax(tails))
  set worst_tail = "$&worst"

  * offset code as applied on the pins
  let pin_code = (mean(v(OFFSET0)) gt 0.5) + 2 * (mean(v(OFFSET1)) gt 0.5)
  let pin_code = pin_code + 4 * (mean(v(OFFSET2)) gt 0.5) + 8 * (mean(v(OFFSET3)) gt 0.5)
  let pin_code = pin_code + 16 * (mean(v(OFFSET4)) gt 0.5) + 32 * (mean(v(OFFSET5)) gt 0.5)
  set sensor_label = "$&sensor"
  set code_label = "$&pin_code"
  set error_label = "$&error"
  echo "settling bench: $sensor_label F, code $code_label, steps $fast_1 $fast_2 $fast_3 $fast_4 V"
  echo "settling bench: $sensor_label F, settled $long_1 $long_2 $long_3 $long_4 V, error $error_label %"
  echo "settling bench: $sensor_label F, last half of each held p2 moved $tail_1 $tail_2 $tail_3 $tail_4 %"

  * swing over the four steps
  let tfrom = 3.5 * per
  let tto = 7 * per + 4 * hold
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
end

* ------------------------------------------------------------------ figures
if $incomplete eq 1
  echo "settling bench: a transient failed, no figures"
else
  echo "settling bench: each measured p2 held $hold_value s longer, its last half moved at most $worst_tail % of a step"
  echo "sum_min_v = $sum_min"
  echo "sum_max_v = $sum_max"
  echo "out1p_min_v = $out1p_min"
  echo "out1n_min_v = $out1n_min"
  echo "out1p_max_v = $out1p_max"
  echo "out1n_max_v = $out1n_max"
  echo "out1_peak_v = $peak_max"
  echo "error_pct = $worst_error"
end
.endc
.end
