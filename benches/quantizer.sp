* quantizer.sp  Quantizer decision, delay and supply testbench

* ------------------------------------------------------------------------------
* Supplies and common mode
* ------------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
VCM  vcm_src 0 {vdd/2}
Rvcm vcm_src vcm 5
Cvcm vcm 0 100n

* ------------------------------------------------------------------------------
* Differential input from the second integrator
* ------------------------------------------------------------------------------
* Cases at the LATCH edges 100 ns + k 500 ns, with the expected BIT
*   0     -500 mV  BIT = 0
*   1       +1 mV  BIT = 1
*   2       -1 mV  BIT = 0
*   3     +500 mV  BIT = 1
*   4     -500 mV  BIT = 0
*   5       +1 mV  BIT = 1
*   6       +1 mV  BIT = 0  (RESET high)
*   7       +1 mV  BIT = 1
*   8       -1 mV  BIT = 0
Vinp inp_src vcm PWL(0 -0.25 400n -0.25 401n 0.0005 900n 0.0005 901n -0.0005 1400n -0.0005 1401n 0.25 1900n 0.25 1901n -0.25 2400n -0.25 2401n 0.0005 2900n 0.0005 2901n 0.0005 3400n 0.0005 3401n 0.0005 3900n 0.0005 3901n -0.0005)
Vinn inn_src vcm PWL(0 0.25 400n 0.25 401n -0.0005 900n -0.0005 901n 0.0005 1400n 0.0005 1401n -0.25 1900n -0.25 1901n 0.25 2400n 0.25 2401n -0.0005 2900n -0.0005 2901n -0.0005 3400n -0.0005 3401n -0.0005 3900n -0.0005 3901n 0.0005)
Rinp inp_src out2p 1k
Rinn inn_src out2n 1k
Cinp out2p 0 0.5p
Cinn out2n 0 0.5p

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
Vlatch latch 0 PULSE(0 {vdd} 100n 1n 1n 240n 500n)
Vreset reset 0 PWL(0 0 2850n 0 2851n {vdd} 3350n {vdd} 3351n 0)

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------
Xdut out2p out2n latch reset bit bitb bit_lv vdda vddl 0 quantizer
Cbit   bit    0 0.5p
Cbitb  bitb   0 0.5p
Cbitlv bit_lv 0 10f

.control
save v(out2p) v(out2n) v(latch) v(bit) v(bitb) v(bit_lv) v(xdut.bit_low) v(xdut.xbuffer.net1) v(xdut.bit_shift) v(vdda) i(VDDA) i(VDDL)
tran 20p 4600n

let half = v(vdda)[0] / 2

* decisions, read 200 ns after each LATCH edge
let errors = 0
meas tran bit_0  find v(bit)  at=300n
meas tran bitb_0 find v(bitb) at=300n
let errors = errors + ((bit_0 gt half) ne 0) + ((bitb_0 gt half) eq 0)
meas tran bit_1  find v(bit)  at=800n
meas tran bitb_1 find v(bitb) at=800n
let errors = errors + ((bit_1 gt half) ne 1) + ((bitb_1 gt half) eq 1)
meas tran bit_2  find v(bit)  at=1300n
meas tran bitb_2 find v(bitb) at=1300n
let errors = errors + ((bit_2 gt half) ne 0) + ((bitb_2 gt half) eq 0)
meas tran bit_3  find v(bit)  at=1800n
meas tran bitb_3 find v(bitb) at=1800n
let errors = errors + ((bit_3 gt half) ne 1) + ((bitb_3 gt half) eq 1)
meas tran bit_4  find v(bit)  at=2300n
meas tran bitb_4 find v(bitb) at=2300n
let errors = errors + ((bit_4 gt half) ne 0) + ((bitb_4 gt half) eq 0)
meas tran bit_5  find v(bit)  at=2800n
meas tran bitb_5 find v(bitb) at=2800n
let errors = errors + ((bit_5 gt half) ne 1) + ((bitb_5 gt half) eq 1)
meas tran bit_6  find v(bit)  at=3300n
meas tran bitb_6 find v(bitb) at=3300n
let errors = errors + ((bit_6 gt half) ne 0) + ((bitb_6 gt half) eq 0)
meas tran bit_7  find v(bit)  at=3800n
meas tran bitb_7 find v(bitb) at=3800n
let errors = errors + ((bit_7 gt half) ne 1) + ((bitb_7 gt half) eq 1)
meas tran bit_8  find v(bit)  at=4300n
meas tran bitb_8 find v(bitb) at=4300n
let errors = errors + ((bit_8 gt half) ne 0) + ((bitb_8 gt half) eq 0)

* delay at 1 mV, cases 1, 2, 5, 7 and 8 all toggle BIT
meas tran latch_1 when v(latch)=$&half rise=1 td=550n
meas tran bit_up_1   when v(bit)=$&half rise=1 td=550n
meas tran latch_2 when v(latch)=$&half rise=1 td=1050n
meas tran bit_down_2 when v(bit)=$&half fall=1 td=1050n
meas tran latch_5 when v(latch)=$&half rise=1 td=2550n
meas tran bit_up_5   when v(bit)=$&half rise=1 td=2550n
meas tran latch_7 when v(latch)=$&half rise=1 td=3550n
meas tran bit_up_7   when v(bit)=$&half rise=1 td=3550n
meas tran latch_8 when v(latch)=$&half rise=1 td=4050n
meas tran bit_down_8 when v(bit)=$&half fall=1 td=4050n
let delay = max(max(bit_up_1 - latch_1, bit_down_2 - latch_2), max(bit_up_5 - latch_5, max(bit_up_7 - latch_7, bit_down_8 - latch_8)))
let delay_ns = 1e9 * delay

* kickback on the differential input during the 1 mV decision of case 1
let input_difference = v(out2p) - v(out2n)
meas tran kick_max max input_difference from=600n to=700n
meas tran kick_min min input_difference from=600n to=700n
let kickback_mv = 1e3 * max(abs(kick_max - 1e-3), abs(kick_min - 1e-3))

* highest voltage on a thin-oxide gate or drain
meas tran lv_low max v(xdut.bit_low)
meas tran lv_mid max v(xdut.xbuffer.net1)
meas tran lv_out max v(bit_lv)
let bitlv_max_v = max(lv_low, max(lv_mid, lv_out))

* supply current over eight cycles
meas tran ia avg i(VDDA) from=600n to=4600n
meas tran il avg i(VDDL) from=600n to=4600n
let idd_ua = -1e6 * (ia + il)
let idda_ua = -1e6 * ia
let iddl_ua = -1e6 * il

echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "bitlv_max_v = $&bitlv_max_v"
echo "idd_ua = $&idd_ua"
echo "idda_ua = $&idda_ua"
echo "iddl_ua = $&iddl_ua"
echo "kickback_mv = $&kickback_mv"
.endc

.end
