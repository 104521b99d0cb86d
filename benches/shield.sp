shield against sensor trace, 20 pF sensor behind 1 kohm, 30 pF guard
* ------------------------------------------------------------------ parameters
.param csensor=20p code=63 period=500n
.csparam per={period}

.include cells/channel.spice

* ------------------------------------------------------------------ supplies
* The channel has no reliable DC operating point, so the transient starts
* with every node at zero (uic) and every source ramps up together over
* 20 ns. VCM and VSHIELD sit behind 1 ohm, so their 100 nF reservoirs
* follow within 100 ns.
Vdda   VDDA    0 PWL(0 0 20n {vdd})
Vddl   VDDL    0 PWL(0 0 20n {vddl})
Vcm    vcm_src 0 PWL(0 0 20n {vdd/2})
Rcm    vcm_src VCM 1
Ccm    VCM 0 100n
Vshld  vsh_src 0 PWL(0 0 20n {vdd/2})
Rshld  vsh_src VSHIELD 1
Cshld  VSHIELD 0 100n

* ------------------------------------------------------------------ sensor and guard
Rtrace SENSE SNS 1k
Csense SNS 0 {csensor}
Cguard SHIELD 0 30p

* ------------------------------------------------------------------ clock, reset and code, 1.2 V through 100 ohm
Vclk   clk_src 0 PULSE(0 {vddl} 0 1n 1n {period/2-1n} {period})
Rclk   clk_src CLK 100
Vrst   rst_src 0 PWL(0 0 {2*period+20n} 0 {2*period+21n} {vddl} {3*period+20n} {vddl} {3*period+21n} 0)
Rrst   rst_src RESET_LV 100
Vo0 OFFSET0 0 {vddl*(floor(code/1)-2*floor(code/2))}
Vo1 OFFSET1 0 {vddl*(floor(code/2)-2*floor(code/4))}
Vo2 OFFSET2 0 {vddl*(floor(code/4)-2*floor(code/8))}
Vo3 OFFSET3 0 {vddl*(floor(code/8)-2*floor(code/16))}
Vo4 OFFSET4 0 {vddl*(floor(code/16)-2*floor(code/32))}
Vo5 OFFSET5 0 {vddl*(floor(code/32)-2*floor(code/64))}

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
