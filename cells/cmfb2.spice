* ==============================================================================
* cmfb2.spice  switched-capacitor CMFB of the second integrator
* ==============================================================================

.subckt cmfb2 OUTP OUTN CMFB VBCM VCM P1 P1B P2 P2B RESET RESETB VDDA VSS

* ------------------------------------------------------------------ sense capacitors
XCSP   CMFB  OUTP  cap_cmim w=8u   l=8u                           ; 97 fF
XCSN   CMFB  OUTN  cap_cmim w=8u   l=8u                          ; as XCSP
CSPB   OUTP  VSS   1f                                             ; estimated bottom plate
CSNB   OUTN  VSS   1f                                             ; estimated bottom plate

* ------------------------------------------------------------------ refresh capacitors
* The refresh capacitors join the outputs in p1 so that the transfer phase
* sees only the sense pair.
XCRP   TOPP  BOTP  cap_cmim w=5.6u l=5.6u                         ; 48 fF, half the sense pair
XCRN   TOPN  BOTN  cap_cmim w=5.6u l=5.6u                        ; as XCRP
CRPB   BOTP  VSS   0.5f                                           ; estimated bottom plate
CRNB   BOTN  VSS   0.5f                                           ; estimated bottom plate

XS1PN  TOPP  P1    CMFB  VSS   sg13_hv_nmos w=1u   l=0.45u       ; near-minimum gates, only fF of charge
XS1PP  TOPP  P1B   CMFB  VDDA  sg13_hv_pmos w=2u   l=0.4u        ; pmos half of the gate, twice the nmos width
XS1QN  BOTP  P1    OUTP  VSS   sg13_hv_nmos w=1u   l=0.45u       ; as XS1PN
XS1QP  BOTP  P1B   OUTP  VDDA  sg13_hv_pmos w=2u   l=0.4u        ; as XS1PP
XS1RN  TOPN  P1    CMFB  VSS   sg13_hv_nmos w=1u   l=0.45u       ; as XS1PN
XS1RP  TOPN  P1B   CMFB  VDDA  sg13_hv_pmos w=2u   l=0.4u        ; as XS1PP
XS1SN  BOTN  P1    OUTN  VSS   sg13_hv_nmos w=1u   l=0.45u       ; as XS1PN
XS1SP  BOTN  P1B   OUTN  VDDA  sg13_hv_pmos w=2u   l=0.4u        ; as XS1PP

XS2PN  TOPP  P2    VBCM  VSS   sg13_hv_nmos w=1u   l=0.45u       ; as XS1PN
XS2PP  TOPP  P2B   VBCM  VDDA  sg13_hv_pmos w=2u   l=0.4u        ; as XS1PP
XS2QN  BOTP  P2    VCM   VSS   sg13_hv_nmos w=1u   l=0.45u       ; as XS1PN
XS2QP  BOTP  P2B   VCM   VDDA  sg13_hv_pmos w=2u   l=0.4u        ; as XS1PP
XS2RN  TOPN  P2    VBCM  VSS   sg13_hv_nmos w=1u   l=0.45u       ; as XS1PN
XS2RP  TOPN  P2B   VBCM  VDDA  sg13_hv_pmos w=2u   l=0.4u        ; as XS1PP
XS2SN  BOTN  P2    VCM   VSS   sg13_hv_nmos w=1u   l=0.45u       ; as XS1PN
XS2SP  BOTN  P2B   VCM   VDDA  sg13_hv_pmos w=2u   l=0.4u        ; as XS1PP

* ------------------------------------------------------------------ precharge
* In reset the outputs are held at VCM and CMFB at VBCM, so the sense pair
* starts the first cycle with exactly its steady-state charge.
XSRAN  OUTP  RESET  VCM  VSS   sg13_hv_nmos w=2u   l=0.45u       ; holds the output at VCM against the OTA in reset
XSRAP  OUTP  RESETB VCM  VDDA  sg13_hv_pmos w=4u   l=0.4u        ; pmos half of the gate, twice the nmos width
XSRBN  OUTN  RESET  VCM  VSS   sg13_hv_nmos w=2u   l=0.45u       ; as XSRAN
XSRBP  OUTN  RESETB VCM  VDDA  sg13_hv_pmos w=4u   l=0.4u        ; as XSRAP
XSRCN  CMFB  RESET  VBCM VSS   sg13_hv_nmos w=1u   l=0.45u       ; as XS1PN
XSRCP  CMFB  RESETB VBCM VDDA  sg13_hv_pmos w=2u   l=0.4u        ; as XS1PP

.ends cmfb2
