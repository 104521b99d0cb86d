* ==============================================================================
* channel_pins.spice  reset window and offset code driven by the bench
* ==============================================================================
* Needs the parameters code and period from the deck. RESET_LV is high for
* the third clock cycle, as the controller would raise it.

Vrst   rst_src 0 PWL(0 0 {2*period+20n} 0 {2*period+21n} {vddl} {3*period+20n} {vddl} {3*period+21n} 0)
Rrst   rst_src RESET_LV 100
Vo0 OFFSET0 0 {vddl*(floor(code/1)-2*floor(code/2))}
Vo1 OFFSET1 0 {vddl*(floor(code/2)-2*floor(code/4))}
Vo2 OFFSET2 0 {vddl*(floor(code/4)-2*floor(code/8))}
Vo3 OFFSET3 0 {vddl*(floor(code/8)-2*floor(code/16))}
Vo4 OFFSET4 0 {vddl*(floor(code/16)-2*floor(code/32))}
Vo5 OFFSET5 0 {vddl*(floor(code/32)-2*floor(code/64))}
