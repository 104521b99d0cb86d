* ==============================================================================
* ota1.spice  first-integrator class-AB OTA
* ==============================================================================

.subckt ota1 INN INP OUTP OUTN CMFB VREF IBIAS VCM VDDA VSS

* ------------------------------------------------------------------ bias
* XM9 sits at VCM, 0.8 V above its replica XMRN, and carries about 6 % more
* per width there. With XMRN at XM9's width over 4.17 it takes about 69 uA
* at CMS = VREF (15.6 uA x 4.17 x 1.06), 7 uA more than the 62 uA that the
* output balance needs. In hold the CMFB lowers CMS to take the difference.
* In reset CMS is held at VREF, and the balance then rests on XM11 and XM15
* copying high, which does not track supply (+0.60 mV in reset against
* +0.13 mV in hold at ff_wcs). The cascode holds XMR near the tail's own
* drain voltage.
XMB   IBIAS IBIAS VDDA VDDA  sg13_hv_pmos w=20u   l=1u   ng=2   ; 10 uA from the bias block
XMT   TAIL  IBIAS VDDA VDDA  sg13_hv_pmos w=400u  l=1u   ng=40  ; tail, 200 uA
XMR   RC    IBIAS VDDA VDDA  sg13_hv_pmos w=31.2u l=1u   ng=3   ; 15.6 uA, a quarter of the output sink
XMRC  VREF  VCM   RC   VDDA  sg13_hv_pmos w=10u   l=0.5u ng=1   ; cascode from VCM, XMR at about 0.7 V
XMRN  VREF  VREF  VSS  VSS   sg13_hv_nmos w=9.6u  l=1u   ng=2   ; XM9's current at VCM, see above

* ------------------------------------------------------------------ input pair
XM1   NA    INN   TAIL TAIL  sg13_hv_pmos w=400u  l=1u   ng=40  ; 100 uA each, gm/Id 12, area for offset and noise
XM2   NB    INP   TAIL TAIL  sg13_hv_pmos w=400u  l=1u   ng=40   ; as XMT

* ------------------------------------------------------------------ loads
* The cross-coupled pair is 0.6 of the diode. The differential load conductance
* is then 0.4 of the diode's, and the ratio stays far enough from 1 that the
* stage cannot latch under mismatch.
XM3   NA    NA    VSS  VSS   sg13_hv_nmos w=20u   l=2u   ng=4   ; 62 uA, 40 um2 for offset
XM4   NB    NB    VSS  VSS   sg13_hv_nmos w=20u   l=2u   ng=4    ; as XM3
XM5   NA    NB    VSS  VSS   sg13_hv_nmos w=12u   l=2u   ng=4   ; 0.6 of XM3
XM6   NB    NA    VSS  VSS   sg13_hv_nmos w=12u   l=2u   ng=4    ; as XM5

* ------------------------------------------------------------------ output sinks
XM7   OUTP  NB    VSS  VSS   sg13_hv_nmos w=20u   l=2u   ng=4   ; 62 uA, copy of the diode XM4
XM8   OUTN  NA    VSS  VSS   sg13_hv_nmos w=20u   l=2u   ng=4    ; copy of the diode XM3
XM9   OUTP  CMFB  VSS  VSS   sg13_hv_nmos w=40u   l=1u   ng=8   ; about 69 uA at CMS = VREF, short and wide for CMFB gm
XM10  OUTN  CMFB  VSS  VSS   sg13_hv_nmos w=40u   l=1u   ng=8    ; as XM9

* ------------------------------------------------------------------ output sources
XM11  PA    NA    VSS  VSS   sg13_hv_nmos w=10u   l=2u   ng=2   ; 31 uA, half of the diode XM3
XM12  PB    NB    VSS  VSS   sg13_hv_nmos w=10u   l=2u   ng=2    ; as XM11
XM13  PA    PA    VDDA VDDA  sg13_hv_pmos w=20u   l=0.5u ng=2   ; short for a fast mirror pole
XM14  PB    PB    VDDA VDDA  sg13_hv_pmos w=20u   l=0.5u ng=2    ; as XM13
XM15  OUTP  PA    VDDA VDDA  sg13_hv_pmos w=80u   l=0.5u ng=8   ; 124 uA, 1:4, twice the diode current
XM16  OUTN  PB    VDDA VDDA  sg13_hv_pmos w=80u   l=0.5u ng=8    ; as XM15

.ends ota1
