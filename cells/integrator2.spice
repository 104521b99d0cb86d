* ==============================================================================
* integrator2.spice  second switched-capacitor integrator
* ==============================================================================

.include ota2.spice
.include cmfb2.spice

.subckt integrator2 OUT1P OUT1N OUT2P OUT2N BIT BITB VCM IBIAS2 SUMP SUMN INP INN CMSENSE CMGATE
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RESET RESETB VDDA VSS

XOTA   OUT2P OUT2N INP INN CMGATE VBCM IBIAS2 VDDA VSS ota2
XCMFB  OUT2P OUT2N CMSENSE VBCM VCM P1 P1B P2 P2B RESET RESETB VDDA VSS cmfb2

* ------------------------------------------------------------------ integrating capacitors
* Units of 250 fF. Top plates face the OTA inputs.

XCI2P0  SUMN   OUT2P  cap_cmim w=12.86u l=12.86u              ; 2 pF
XCI2P1  SUMN   OUT2P  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2P2  SUMN   OUT2P  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2P3  SUMN   OUT2P  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2P4  SUMN   OUT2P  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2P5  SUMN   OUT2P  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2P6  SUMN   OUT2P  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2P7  SUMN   OUT2P  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2N0  SUMP   OUT2N  cap_cmim w=12.86u l=12.86u              ; 2 pF
XCI2N1  SUMP   OUT2N  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2N2  SUMP   OUT2N  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2N3  SUMP   OUT2N  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2N4  SUMP   OUT2N  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2N5  SUMP   OUT2N  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2N6  SUMP   OUT2N  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCI2N7  SUMP   OUT2N  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
CI2PB  OUT2P  VSS   20f                                           ; estimated bottom plate
CI2NB  OUT2N  VSS   20f                                           ; estimated bottom plate

XRSPN  SUMN  RESET  OUT2P VSS  sg13_hv_nmos w=2u   l=0.45u       ; shorts CI2 in reset, carries only its charge
XRSPP  SUMN  RESETB OUT2P VDDA sg13_hv_pmos w=4u   l=0.4u        ; pmos half of the gate, twice the nmos width
XRSNN  SUMP  RESET  OUT2N VSS  sg13_hv_nmos w=2u   l=0.45u       ; as XRSPN
XRSNP  SUMP  RESETB OUT2N VDDA sg13_hv_pmos w=4u   l=0.4u        ; as XRSPP

* ------------------------------------------------------------------ sampling capacitors
* CS2 from OUT1P dumps into SUMP and CS2 from OUT1N into SUMN, the nodes
* that cells/channel.spice joins to ota2's INP and INN.

XCS2P0  TOPP   SBOTP  cap_cmim w=12.86u l=12.86u              ; 1.25 pF
XCS2P1  TOPP   SBOTP  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCS2P2  TOPP   SBOTP  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCS2P3  TOPP   SBOTP  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCS2P4  TOPP   SBOTP  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCS2N0  TOPN   SBOTN  cap_cmim w=12.86u l=12.86u              ; 1.25 pF
XCS2N1  TOPN   SBOTN  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCS2N2  TOPN   SBOTN  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCS2N3  TOPN   SBOTN  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCS2N4  TOPN   SBOTN  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
CS2PB  SBOTP  VSS  12.5f                                          ; estimated bottom plate
CS2NB  SBOTN  VSS  12.5f                                          ; estimated bottom plate

XSBPN  SBOTP P1D   OUT1P VSS  sg13_hv_nmos w=4u   l=0.45u         ; 2 kOhm with the pmos, 3 ns
XSBPP  SBOTP P1DB  OUT1P VDDA sg13_hv_pmos w=8u   l=0.4u         ; pmos half of the gate, twice the nmos width
XSBNN  SBOTN P1D   OUT1N VSS  sg13_hv_nmos w=4u   l=0.45u        ; as XSBPN
XSBNP  SBOTN P1DB  OUT1N VDDA sg13_hv_pmos w=8u   l=0.4u         ; as XSBPP
XSCPN  SBOTP P2D   VCM   VSS  sg13_hv_nmos w=4u   l=0.45u        ; as XSBPN
XSCPP  SBOTP P2DB  VCM   VDDA sg13_hv_pmos w=8u   l=0.4u         ; as XSBPP
XSCNN  SBOTN P2D   VCM   VSS  sg13_hv_nmos w=4u   l=0.45u        ; as XSBPN
XSCNP  SBOTN P2DB  VCM   VDDA sg13_hv_pmos w=8u   l=0.4u         ; as XSBPP

* ------------------------------------------------------------------ feedback capacitors

XCFBP0  TOPP   FBOTP  cap_cmim w=12.86u l=12.86u              ; 0.5 pF
XCFBP1  TOPP   FBOTP  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
XCFBN0  TOPN   FBOTN  cap_cmim w=12.86u l=12.86u              ; 0.5 pF
XCFBN1  TOPN   FBOTN  cap_cmim w=12.86u l=12.86u                 ; as XCI2P0
CFBPB  FBOTP  VSS  5f                                             ; estimated bottom plate
CFBNB  FBOTN  VSS  5f                                             ; estimated bottom plate

* BIT = 1 puts FBOTN at VSS and FBOTP at VDDA in p1. Series pairs do the
* gating, so the reference levels see no logic gate.
XFNA   FBOTN P1D   FNA   VSS  sg13_hv_nmos w=4u   l=0.45u        ; as XSBPN
XFNB   FNA   BIT   VSS   VSS  sg13_hv_nmos w=4u   l=0.45u        ; as XSBPN
XFNC   FBOTN P1DB  FNC   VDDA sg13_hv_pmos w=8u   l=0.4u         ; as XSBPP
XFND   FNC   BIT   VDDA  VDDA sg13_hv_pmos w=8u   l=0.4u         ; as XSBPP
XFPA   FBOTP P1D   FPA   VSS  sg13_hv_nmos w=4u   l=0.45u        ; as XSBPN
XFPB   FPA   BITB  VSS   VSS  sg13_hv_nmos w=4u   l=0.45u        ; as XSBPN
XFPC   FBOTP P1DB  FPC   VDDA sg13_hv_pmos w=8u   l=0.4u         ; as XSBPP
XFPD   FPC   BITB  VDDA  VDDA sg13_hv_pmos w=8u   l=0.4u         ; as XSBPP
XFCPN  FBOTP P2D   VCM   VSS  sg13_hv_nmos w=4u   l=0.45u        ; as XSBPN
XFCPP  FBOTP P2DB  VCM   VDDA sg13_hv_pmos w=8u   l=0.4u         ; as XSBPP
XFCNN  FBOTN P2D   VCM   VSS  sg13_hv_nmos w=4u   l=0.45u        ; as XSBPN
XFCNP  FBOTN P2DB  VCM   VDDA sg13_hv_pmos w=8u   l=0.4u         ; as XSBPP

* ------------------------------------------------------------------ top-plate switches
XTVPN  TOPP  P1    VCM   VSS  sg13_hv_nmos w=4u   l=0.45u        ; as XSBPN
XTVPP  TOPP  P1B   VCM   VDDA sg13_hv_pmos w=8u   l=0.4u         ; as XSBPP
XTVNN  TOPN  P1    VCM   VSS  sg13_hv_nmos w=4u   l=0.45u        ; as XSBPN
XTVNP  TOPN  P1B   VCM   VDDA sg13_hv_pmos w=8u   l=0.4u         ; as XSBPP
XTIPN  TOPP  P2    SUMP  VSS  sg13_hv_nmos w=8u   l=0.45u        ; carries CS2 and CFB2 charge
XTIPP  TOPP  P2B   SUMP  VDDA sg13_hv_pmos w=16u  l=0.4u         ; pmos half of the gate, twice the nmos width
XTINN  TOPN  P2    SUMN  VSS  sg13_hv_nmos w=8u   l=0.45u        ; as XTIPN
XTINP  TOPN  P2B   SUMN  VDDA sg13_hv_pmos w=16u  l=0.4u         ; as XTIPP

.ends integrator2
