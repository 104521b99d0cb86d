* phase_generator.sp  Phase generator timing and supply testbench

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The supplies ramp from zero and the transient starts with uic, because the
* operating point of the long stdcell delay line does not converge at the
* slow corner. The first measurement is 300 ns after the ramp.
VDDA vdda 0 PWL(0 0 20n {vdd})
VDDL vddl 0 PWL(0 0 20n {vddl})

* ------------------------------------------------------------------------------
* Clock and reset request
* ------------------------------------------------------------------------------
* CLK rises at 100 ns + k 500 ns. RESET_LV is held for the cycle from 1100 ns.
Vclk   clk_src 0 PULSE(0 {vddl} 100n 1n 1n 249n 500n)
Rclk   clk_src clk 100
Vreset reset_src 0 PWL(0 0 1105n 0 1106n {vddl} 1605n {vddl} 1606n 0)
Rreset reset_src reset_lv 100

* ------------------------------------------------------------------------------
* Device under test and switch loads
* ------------------------------------------------------------------------------
Xdut clk reset_lv p1 p1b p1d p1db p2 p2b p2d p2db latch reset resetb vdda vddl 0 phase_generator

Cp1     p1     0 2p
Cp1b    p1b    0 2p
Cp1d    p1d    0 2p
Cp1db   p1db   0 2p
Cp2     p2     0 2p
Cp2b    p2b    0 2p
Cp2d    p2d    0 2p
Cp2db   p2db   0 2p
Creset  reset  0 1p
Cresetb resetb 0 1p
Clatch  latch  0 0.2p

.control
save v(clk) v(reset_lv) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(latch) v(reset) v(resetb) v(vdda) i(VDDA) i(VDDL)
tran 50p 2400n uic

let supply = v(vdda)[length(v(vdda)) - 1]
let half = supply / 2
let low  = supply * 0.1
let high = supply * 0.9

* gap from phase 1 to phase 2, CLK falling at 850 ns
meas tran a1  when v(p1)=$&half   fall=1 td=800n
meas tran a2  when v(p1b)=$&half  rise=1 td=800n
meas tran a3  when v(p1d)=$&half  fall=1 td=800n
meas tran a4  when v(p1db)=$&half rise=1 td=800n
meas tran a5  when v(p2)=$&half   rise=1 td=800n
meas tran a6  when v(p2b)=$&half  fall=1 td=800n
let off12 = max(max(a1, a2), max(a3, a4))
let on12  = min(a5, a6)
let gap12 = on12 - off12

* gap from phase 2 to phase 1, CLK rising at 1100 ns
meas tran b1  when v(p2)=$&half   fall=1 td=1050n
meas tran b2  when v(p2b)=$&half  rise=1 td=1050n
meas tran b3  when v(p2d)=$&half  fall=1 td=1050n
meas tran b4  when v(p2db)=$&half rise=1 td=1050n
meas tran b5  when v(p1)=$&half   rise=1 td=1050n
meas tran b6  when v(p1b)=$&half  fall=1 td=1050n
meas tran b7  when v(latch)=$&half rise=1 td=1050n
let off21 = max(max(b1, b2), max(b3, b4))
let on21  = min(b5, b6)
let gap21 = on21 - off21
let gap_ns = 1e9 * min(gap12, gap21)

* widths
meas tran c1  when v(p1)=$&half fall=1 td=1150n
let p1_ns = 1e9 * (c1 - b5)
let p2_ns = 1e9 * (b1 - a5)

* delayed phases fall after the early ones
let p1d_hold_ns = 1e9 * (a3 - a1)
let p2d_hold_ns = 1e9 * (b3 - b1)

* reset window
meas tran r1  when v(reset)=$&half  rise=1 td=1000n
meas tran r2  when v(reset)=$&half  fall=1 td=1700n
meas tran r3  when v(p2)=$&half     rise=1 td=1800n
meas tran r4  when v(resetb)=$&half rise=1 td=1700n
meas tran r5  when v(p2)=$&half     rise=1 td=1300n
let reset_margin_ns = 1e9 * (r3 - max(r2, r4))
let reset_after_clk_ns = 1e9 * (r1 - 1350.5e-9)

let latch_after_p2d_ns = 1e9 * (b7 - b3)

* edges, 10 to 90 percent
let edge = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db latch reset resetb
  meas tran rise_start_$node when v($node)=$&low  rise=1 td=300n
  meas tran rise_end_$node   when v($node)=$&high rise=1 td=300n
  meas tran fall_start_$node when v($node)=$&high fall=1 td=300n
  meas tran fall_end_$node   when v($node)=$&low  fall=1 td=300n
  let edge = max(edge, max(rise_end_$node - rise_start_$node, fall_end_$node - fall_start_$node))
end
let edge_ns = 1e9 * edge

* supply currents over two cycles without reset activity
meas tran ia avg i(VDDA) from=330n to=1330n
meas tran il avg i(VDDL) from=330n to=1330n
let idda_ua = -1e6 * ia
let iddl_ua = -1e6 * il

echo "gap_ns = $&gap_ns"
echo "p1_ns = $&p1_ns"
echo "p2_ns = $&p2_ns"
echo "reset_margin_ns = $&reset_margin_ns"
echo "latch_after_p2d_ns = $&latch_after_p2d_ns"
echo "idda_ua = $&idda_ua"
echo "iddl_ua = $&iddl_ua"
echo "edge_ns = $&edge_ns"
echo "p1d_hold_ns = $&p1d_hold_ns"
echo "p2d_hold_ns = $&p2d_hold_ns"
echo "reset_after_clk_ns = $&reset_after_clk_ns"
.endc

.end
