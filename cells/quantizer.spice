* ==============================================================================
* quantizer.spice  StrongARM comparator with SR latch and bit down-shift
* ==============================================================================

.subckt quantizer OUT2P OUT2N LATCH RESET BIT BITB BIT_LV VDDA VDDL VSS

* ------------------------------------------------------------------------------
* StrongARM latch, evaluates while LATCH is high
* ------------------------------------------------------------------------------
XMtail  tail  LATCH VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=2   ; fast discharge of the tail at LATCH rise
XMinp   xp    OUT2P tail VSS  sg13_hv_nmos w=4u l=0.5u  ng=2   ; offset near 5 mV sigma, small kickback
XMinn   xn    OUT2N tail VSS  sg13_hv_nmos w=4u l=0.5u  ng=2     ; as XMinp
XMlnp   setn  rstn  xp   VSS  sg13_hv_nmos w=2u l=0.45u          ; half the input width, regeneration in about 1 ns
XMlnn   rstn  setn  xn   VSS  sg13_hv_nmos w=2u l=0.45u          ; as XMlnp
XMlpp   setn  rstn  VDDA VDDA sg13_hv_pmos w=2u l=0.4u           ; matched to the nmos for a mid-rail trip
XMlpn   rstn  setn  VDDA VDDA sg13_hv_pmos w=2u l=0.4u           ; as XMlpp

* precharge
XMpcs   setn  LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.4u           ; precharge within the 245 ns low phase, minimum load
XMpcr   rstn  LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.4u           ; as XMpcs
XMpcp   xp    LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.4u           ; as XMpcs
XMpcn   xn    LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.4u           ; as XMpcs

* ------------------------------------------------------------------------------
* Set and reset pulses
* ------------------------------------------------------------------------------
* Both StrongARM outputs see one NOR input of the same size, so the loads stay
* matched. The reset side has its second input tied to VSS. The input that
* stays on sits at VDDA in both stacks, so the node between the two pmos
* holds VDDA and the latch never sees a load that depends on past decisions.
XMsp2   sa    RESET VDDA VDDA sg13_hv_pmos w=2u   l=0.4u         ; stacked pmos, twice the nmos width
XMsp1   set   setn  sa   VDDA sg13_hv_pmos w=2u   l=0.4u         ; as XMsp2
XMsn1   set   setn  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u        ; near minimum, light load on the latch outputs
XMsn2   set   RESET VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u        ; as XMsn1
XMrp2   ra    VSS   VDDA VDDA sg13_hv_pmos w=2u   l=0.4u         ; as XMsp2
XMrp1   clr   rstn  ra   VDDA sg13_hv_pmos w=2u   l=0.4u         ; as XMsp2
XMrn1   clr   rstn  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u        ; as XMsn1
XMrn2   clr   VSS   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u        ; as XMsn1

* ------------------------------------------------------------------------------
* SR latch of NOR gates, cleared while RESET is high
* ------------------------------------------------------------------------------
* q = NOR(clr, RESET, qb)
XMqp1   qa    RESET VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u         ; three in series, wider to keep the edge
XMqp2   qc    clr   qa   VDDA sg13_hv_pmos w=1.5u l=0.4u         ; as XMqp1
XMqp3   q     qb    qc   VDDA sg13_hv_pmos w=1.5u l=0.4u         ; as XMqp1
XMqn1   q     RESET VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u        ; near minimum, the latch drives only its drivers
XMqn2   q     clr   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u        ; as XMsn1
XMqn3   q     qb    VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u        ; as XMsn1

* qb = NOR(set, q)
XMbp1   ba    set   VDDA VDDA sg13_hv_pmos w=1u   l=0.4u         ; two in series
XMbp2   qb    q     ba   VDDA sg13_hv_pmos w=1u   l=0.4u         ; as XMbp1
XMbn1   qb    set   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u        ; as XMsn1
XMbn2   qb    q     VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u        ; as XMsn1

* ------------------------------------------------------------------------------
* Output drivers, 0.5 pF each
* ------------------------------------------------------------------------------
XMdp1   bitn  q     VDDA VDDA sg13_hv_pmos w=2u   l=0.4u         ; predriver, taper of 3 to the output stage
XMdn1   bitn  q     VSS  VSS  sg13_hv_nmos w=0.8u l=0.45u        ; nmos of the predriver, a third of the pmos
XMdp2   BIT   bitn  VDDA VDDA sg13_hv_pmos w=6u   l=0.4u       ; 0.5 pF in about 1 ns
XMdn2   BIT   bitn  VSS  VSS  sg13_hv_nmos w=2.4u l=0.45u        ; nmos of the output stage, 0.5 pF in about 1 ns
XMep1   bitp  qb    VDDA VDDA sg13_hv_pmos w=2u   l=0.4u         ; as XMsp1
XMen1   bitp  qb    VSS  VSS  sg13_hv_nmos w=0.8u l=0.45u        ; as XMdn1
XMep2   BITB  bitp  VDDA VDDA sg13_hv_pmos w=6u   l=0.4u         ; as XMdp2
XMen2   BITB  bitp  VSS  VSS  sg13_hv_nmos w=2.4u l=0.45u        ; as XMdn2

* ------------------------------------------------------------------------------
* Down-shift to VDDL
* ------------------------------------------------------------------------------
* Both hv inverters run from VDDL. The first takes the fast 3.3 V edge and its
* Miller kick, so the thin-oxide buffer sees only a 1.2 V swing at its input.
XMsp    bit_shift BIT       VDDL VDDL sg13_hv_pmos w=1u   l=1u     ; slow edge, less kick into bit_low
XMsn    bit_shift BIT       VSS  VSS  sg13_hv_nmos w=0.5u l=1u   ; long, with the pmos above
XMrp    bit_low   bit_shift VDDL VDDL sg13_hv_pmos w=1u   l=0.4u ; restores a clean VDDL swing for the buffer
XMrn    bit_low   bit_shift VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ; nmos of the restoring inverter at VDDL
Xbuffer BIT_LV    bit_low   VDDL VSS  sg13g2_buf_1

.ends quantizer
