* ==============================================================================
* cmfb1.spice  switched-capacitor CMFB of the first integrator
* ==============================================================================

.subckt cmfb1 OUTP OUTN CMS VREF VCM P1 P1B P2 P2B VDDA VSS

* ------------------------------------------------------------------ sense capacitors
XCCP  CMS   OUTP  cap_cmim w=18.2u l=18.2u      ; 0.5 pF, ten times the CMFB gate load
XCCN  CMS   OUTN  cap_cmim w=18.2u l=18.2u                       ; as XCCP

* ------------------------------------------------------------------ refresh capacitors
XCSP  TOPP  BOTP  cap_cmim w=12.85u l=12.85u    ; 0.25 pF, refresh within a few cycles
XCSN  TOPN  BOTN  cap_cmim w=12.85u l=12.85u                     ; as XCSP

* ------------------------------------------------------------------ connect in p1
XN1   TOPP  P1  CMS  VSS   sg13_hv_nmos w=1u l=0.45u ng=1    ; minimum, capacitive nodes only
XP1   TOPP  P1B CMS  VDDA  sg13_hv_pmos w=2u l=0.4u  ng=1        ; transmission gates of near-minimum size, fF of charge only
XN2   TOPN  P1  CMS  VSS   sg13_hv_nmos w=1u l=0.45u ng=1        ; as XN1
XP2   TOPN  P1B CMS  VDDA  sg13_hv_pmos w=2u l=0.4u  ng=1        ; as XP1
XN3   BOTP  P1  OUTP VSS   sg13_hv_nmos w=1u l=0.45u ng=1        ; as XN1
XP3   BOTP  P1B OUTP VDDA  sg13_hv_pmos w=2u l=0.4u  ng=1        ; as XP1
XN4   BOTN  P1  OUTN VSS   sg13_hv_nmos w=1u l=0.45u ng=1        ; as XN1
XP4   BOTN  P1B OUTN VDDA  sg13_hv_pmos w=2u l=0.4u  ng=1        ; as XP1

* ------------------------------------------------------------------ refresh in p2
XN5   TOPP  P2  VREF VSS   sg13_hv_nmos w=1u l=0.45u ng=1        ; as XN1
XP5   TOPP  P2B VREF VDDA  sg13_hv_pmos w=2u l=0.4u  ng=1        ; as XP1
XN6   TOPN  P2  VREF VSS   sg13_hv_nmos w=1u l=0.45u ng=1        ; as XN1
XP6   TOPN  P2B VREF VDDA  sg13_hv_pmos w=2u l=0.4u  ng=1        ; as XP1
XN7   BOTP  P2  VCM  VSS   sg13_hv_nmos w=1u l=0.45u ng=1        ; as XN1
XP7   BOTP  P2B VCM  VDDA  sg13_hv_pmos w=2u l=0.4u  ng=1        ; as XP1
XN8   BOTN  P2  VCM  VSS   sg13_hv_nmos w=1u l=0.45u ng=1        ; as XN1
XP8   BOTN  P2B VCM  VDDA  sg13_hv_pmos w=2u l=0.4u  ng=1        ; as XP1

.ends cmfb1
