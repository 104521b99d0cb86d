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
* bits then step OUT1 both ways from several starting levels. Each result is
* read in the following hold phase, once at the sample rate and once with
* every phase ten times longer, which stands for the settled value. Both runs
* read the same time after the phase ends, so drift in hold cancels, and the
* worst of the four steps is the figure.
.control
save v(xch.out1p) v(xch.out1n) v(xch.sum) v(VCM)
let tstop = 7.3 * per
let tfrom = 3.5 * per
let tto = 7 * per
tran 1n $&tstop 0 1n uic
let t0 = 3.25 * per
let t1 = 4.25 * per
let t2 = 5.25 * per
let t3 = 6.25 * per
let t4 = 7.25 * per
meas tran n0 FIND v(xch.out1p) AT=$&t0
meas tran n1 FIND v(xch.out1p) AT=$&t1
meas tran n2 FIND v(xch.out1p) AT=$&t2
meas tran n3 FIND v(xch.out1p) AT=$&t3
meas tran n4 FIND v(xch.out1p) AT=$&t4
meas tran sum_min_v   MIN v(xch.sum)   FROM=$&tfrom TO=$&tto
meas tran sum_max_v   MAX v(xch.sum)   FROM=$&tfrom TO=$&tto
meas tran out1p_min_v MIN v(xch.out1p) FROM=$&tfrom TO=$&tto
meas tran out1n_min_v MIN v(xch.out1n) FROM=$&tfrom TO=$&tto
meas tran out1p_max_v MAX v(xch.out1p) FROM=$&tfrom TO=$&tto
meas tran out1n_max_v MAX v(xch.out1n) FROM=$&tfrom TO=$&tto
meas tran vcm_v       AVG v(VCM)       FROM=$&tfrom TO=$&tto
let peak = max(abs(out1p_max_v - vcm_v), abs(out1p_min_v - vcm_v))
echo "out1_peak_v = $&peak"
set n0 = "$&n0"
set n1 = "$&n1"
set n2 = "$&n2"
set n3 = "$&n3"
set n4 = "$&n4"
let read_delay = 0.25 * per
set delay_value = "$&read_delay"

let slow = 0.1 / per
alterparam fsample = $&slow
reset
let long_stop = 7 * per + $delay_value + 10n
set stop_value = "$&long_stop"
let k = 0
while k le 4
  let long_read = (3 + k) * per + $delay_value
  if k eq 0
    let long_read = 3.5 * per - 10n
  end
  set read_$&k = "$&long_read"
  let k = k + 1
end
tran 1n $stop_value 0 5n uic
meas tran h0 FIND v(xch.out1p) AT=$read_0
meas tran h1 FIND v(xch.out1p) AT=$read_1
meas tran h2 FIND v(xch.out1p) AT=$read_2
meas tran h3 FIND v(xch.out1p) AT=$read_3
meas tran h4 FIND v(xch.out1p) AT=$read_4
let held = vector(5)
let held[0] = h0
let held[1] = h1
let held[2] = h2
let held[3] = h3
let held[4] = h4
let fast_run = vector(5)
let fast_run[0] = $n0
let fast_run[1] = $n1
let fast_run[2] = $n2
let fast_run[3] = $n3
let fast_run[4] = $n4

* A step whose sign or size differs between the runs means the loop took
* another bit in the long run, and the comparison would be void.
let error = 0
let mismatch = 0
let k = 1
while k le 4
  let step_long = held[k] - held[k-1]
  let step_fast = fast_run[k] - fast_run[k-1]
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
