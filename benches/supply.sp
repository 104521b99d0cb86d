analog supply current, 10 pF sensor and 30 pF guard
* ------------------------------------------------------------------ parameters
.param csensor=10p code=32 period=500n
.csparam per={period}

.include cells/channel.spice
.include benches/channel_bench.spice
.include benches/channel_pins.spice

Xch SENSE SHIELD VSHIELD VCM CLK RESET_LV OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5
+ BIT_LV VDDA VDDL 0 channel
Cbit BIT_LV 0 10f

* Average over eight whole cycles after the reset window, so the sensor's and
* the guard's charging are counted.
.control
save i(Vdda)
let tstop = 12.1 * per
tran 1n $&tstop 0 1n uic
let tfrom = 4 * per
let tto = 12 * per
meas tran idda AVG i(Vdda) FROM=$&tfrom TO=$&tto
let current = -idda * 1000
echo "current_ma = $&current"
.endc
.end
