* ==============================================================================
* ota1.spice  first-integrator class-AB OTA
* ==============================================================================

.subckt ota1 INN INP OUTP OUTN CMFB VREF IBIAS VDDA VSS

* ------------------------------------------------------------------ bias
XMB   IBIAS IBIAS VDDA VDDA  sg13_hv_pmos w=20u  l=1u   ng=2    ; 10 uA from the bias block
XMT   TAIL  IBIAS VDDA VDDA  sg13_hv_pmos w=400u l=1u   ng=40   ; tail, 200 uA
XMR   VREF  IBIAS VDDA VDDA  sg13_hv_pmos w=40u  l=1u   ng=4    ; 20 uA into the CMFB reference
XMRN  VREF  VREF  VSS  VSS   sg13_hv_nmos w=12.6u l=1u   ng=2    ; CMS equals VREF at balance

* ------------------------------------------------------------------ input pair
XM1   NA    INN   TAIL TAIL  sg13_hv_pmos w=400u l=1u   ng=40   ; 100 uA each, gm/Id 12, area for offset and noise
XM2   NB    INP   TAIL TAIL  sg13_hv_pmos w=400u l=1u   ng=40    ; as XMT

* ------------------------------------------------------------------ loads
* The cross-coupled pair is 0.6 of the diode. The differential load conductance
* is then 0.4 of the diode's, and the ratio stays far enough from 1 that the
* stage cannot latch under mismatch.
XM3   NA    NA    VSS  VSS   sg13_hv_nmos w=15u  l=1.5u ng=3    ; 62 uA, L and area set the offset
XM4   NB    NB    VSS  VSS   sg13_hv_nmos w=15u  l=1.5u ng=3     ; as XM3
XM5   NA    NB    VSS  VSS   sg13_hv_nmos w=9u   l=1.5u ng=3    ; 0.6 of XM3
XM6   NB    NA    VSS  VSS   sg13_hv_nmos w=9u   l=1.5u ng=3     ; as XM5

* ------------------------------------------------------------------ output sinks
XM7   OUTP  NB    VSS  VSS   sg13_hv_nmos w=10u  l=1u   ng=2    ; 62 uA, 1:1 of the diode
XM8   OUTN  NA    VSS  VSS   sg13_hv_nmos w=10u  l=1u   ng=2     ; as XM7
XM9   OUTP  CMFB  VSS  VSS   sg13_hv_nmos w=40u  l=1u   ng=8    ; 62 uA at CMS = VREF, wide for CMFB gm
XM10  OUTN  CMFB  VSS  VSS   sg13_hv_nmos w=40u  l=1u   ng=8     ; as XM9

* ------------------------------------------------------------------ output sources
XM11  PA    NA    VSS  VSS   sg13_hv_nmos w=7.5u l=1.5u ng=1    ; 31 uA, half of the diode
XM12  PB    NB    VSS  VSS   sg13_hv_nmos w=7.5u l=1.5u ng=1     ; as XM11
XM13  PA    PA    VDDA VDDA  sg13_hv_pmos w=20u  l=0.5u ng=2    ; short for a fast mirror pole
XM14  PB    PB    VDDA VDDA  sg13_hv_pmos w=20u  l=0.5u ng=2     ; as XM13
XM15  OUTP  PA    VDDA VDDA  sg13_hv_pmos w=80u  l=0.5u ng=8    ; 124 uA, 1:4, twice the diode current
XM16  OUTN  PB    VDDA VDDA  sg13_hv_pmos w=80u  l=0.5u ng=8     ; as XM15

.ends ota1
