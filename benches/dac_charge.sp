dac_array charge per cycle into a held summing node
* ------------------------------------------------------------------ parameters
.param code=63 bitval=1 period=500n gap=5n
.param ph={period/2 - gap} tr=1n

* ------------------------------------------------------------------ supplies
Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Vcm  vcm_src 0 {vdd/2}
Rcm  vcm_src VCM 5
Ccm  VCM 0 100n
Vsum SUM 0 {vdd/2}

* ------------------------------------------------------------------ phases, bench-driven
Vp1   P1   0 PULSE(0 {vdd} {gap} {tr} {tr} {ph-tr} {period})
Vp1b  P1B  0 PULSE({vdd} 0 {gap} {tr} {tr} {ph-tr} {period})
Vp1d  P1D  0 PULSE(0 {vdd} {gap} {tr} {tr} {ph+2n-tr} {period})
Vp1db P1DB 0 PULSE({vdd} 0 {gap} {tr} {tr} {ph+2n-tr} {period})
Vp2   P2   0 PULSE(0 {vdd} {period/2+gap+2n} {tr} {tr} {ph-2n-tr} {period})
Vp2b  P2B  0 PULSE({vdd} 0 {period/2+gap+2n} {tr} {tr} {ph-2n-tr} {period})
Vp2d  P2D  0 PULSE(0 {vdd} {period/2+gap+2n} {tr} {tr} {ph-tr} {period})
Vp2db P2DB 0 PULSE({vdd} 0 {period/2+gap+2n} {tr} {tr} {ph-tr} {period})
Vbit  BIT  0 {bitval*vdd}
Vo0 OFFSET0 0 {vddl*(floor(code/1)-2*floor(code/2))}
Vo1 OFFSET1 0 {vddl*(floor(code/2)-2*floor(code/4))}
Vo2 OFFSET2 0 {vddl*(floor(code/4)-2*floor(code/8))}
Vo3 OFFSET3 0 {vddl*(floor(code/8)-2*floor(code/16))}
Vo4 OFFSET4 0 {vddl*(floor(code/16)-2*floor(code/32))}
Vo5 OFFSET5 0 {vddl*(floor(code/32)-2*floor(code/64))}

Xdut SUM VCM OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 BIT
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDDA VDDL 0 dac_array

.control
save i(Vsum) v(xdut.top)
tran 0.2n 1.5u
* charge leaving the source is charge the DAC takes out of SUM
meas tran q2 INTEG i(Vsum) FROM=1.25u TO=1.5u
let qpc = -q2*1e12
echo "charge_pc = $&qpc"
.endc
.end
