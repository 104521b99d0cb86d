shield against sensor trace, 20 pF sensor behind 1 kohm, 30 pF guard
* ------------------------------------------------------------------ parameters
.param csensor=20p code=63 period=500n
.csparam per={period}

.include cells/channel.spice
.include benches/channel_bench.spice
.include benches/channel_pins.spice

Xch SENSE SHIELD VSHIELD VCM CLK RESET_LV OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5
+ BIT_LV VDDA VDDL 0 channel
Cbit BIT_LV 0 10f

* Both ends of each phase in cycles 4 to 7 are compared, just before the
* clock edge that ends the phase.
.control
save v(SHIELD) v(SNS)
let tstop = 8.2 * per
tran 1n $&tstop 0 1n uic
let difference = v(SHIELD) - v(SNS)
let worst = 0
let cycle = 4
while cycle le 7
  let tp1 = (cycle + 0.5) * per - 1n
  let tp2 = (cycle + 1) * per - 1n
  meas tran d1 FIND difference AT=$&tp1
  meas tran d2 FIND difference AT=$&tp2
  let worst = max(worst, max(abs(d1), abs(d2)))
  let cycle = cycle + 1
end
let worst_mv = worst * 1000
echo "difference_mv = $&worst_mv"
.endc
.end
