* ==============================================================================
* integrator2.spice  second switched-capacitor integrator
* ==============================================================================

.include ota2.spice
.include cmfb2.spice

.subckt integrator2 OUT1P OUT1N OUT2P OUT2N BIT BITB VCM IBIAS2 P1 P1B P1D P1DB
+ P2 P2B P2D P2DB RESET RESETB VDDA VSS

XOTA   OUT2P OUT2N INP2 INN2 CMFB VBCM IBIAS2 VDDA VSS ota2
XCMFB  OUT2P OUT2N CMFB VBCM VCM P1 P1B P2 P2B RESET RESETB VDDA VSS cmfb2

* ------------------------------------------------------------------ integrating capacitors
* Units of 250 fF. Top plates face the OTA inputs.

XCI2P0  INN2   OUT2P  cap_cmim w=12.86u l=12.86u              ; 2 pF
XCI2P1  INN2   OUT2P  cap_cmim w=12.86u l=12.86u
XCI2P2  INN2   OUT2P  cap_cmim w=12.86u l=12.86u
XCI2P3  INN2   OUT2P  cap_cmim w=12.86u l=12.86u
XCI2P4  INN2   OUT2P  cap_cmim w=12.86u l=12.86u
XCI2P5  INN2   OUT2P  cap_cmim w=12.86u l=12.86u
XCI2P6  INN2   OUT2P  cap_cmim w=12.86u l=12.86u
XCI2P7  INN2   OUT2P  cap_cmim w=12.86u l=12.86u
XCI2N0  INP2   OUT2N  cap_cmim w=12.86u l=12.86u              ; 2 pF
XCI2N1  INP2   OUT2N  cap_cmim w=12.86u l=12.86u
XCI2N2  INP2   OUT2N  cap_cmim w=12.86u l=12.86u
XCI2N3  INP2   OUT2N  cap_cmim w=12.86u l=12.86u
XCI2N4  INP2   OUT2N  cap_cmim w=12.86u l=12.86u
XCI2N5  INP2   OUT2N  cap_cmim w=12.86u l=12.86u
XCI2N6  INP2   OUT2N  cap_cmim w=12.86u l=12.86u
XCI2N7  INP2   OUT2N  cap_cmim w=12.86u l=12.86u
CI2PB  OUT2P  VSS   20f                                           ; estimated bottom plate
CI2NB  OUT2N  VSS   20f                                           ; estimated bottom plate

XRSPN  INN2  RESET  OUT2P VSS  sg13_hv_nmos w=2u   l=0.45u
XRSPP  INN2  RESETB OUT2P VDDA sg13_hv_pmos w=4u   l=0.4u
XRSNN  INP2  RESET  OUT2N VSS  sg13_hv_nmos w=2u   l=0.45u
XRSNP  INP2  RESETB OUT2N VDDA sg13_hv_pmos w=4u   l=0.4u

* ------------------------------------------------------------------ sampling capacitors
* CS2 from OUT1P dumps into INP2 and CS2 from OUT1N into INN2.

XCS2P0  TOPP   SBOTP  cap_cmim w=12.86u l=12.86u              ; 1.25 pF
XCS2P1  TOPP   SBOTP  cap_cmim w=12.86u l=12.86u
XCS2P2  TOPP   SBOTP  cap_cmim w=12.86u l=12.86u
XCS2P3  TOPP   SBOTP  cap_cmim w=12.86u l=12.86u
XCS2P4  TOPP   SBOTP  cap_cmim w=12.86u l=12.86u
XCS2N0  TOPN   SBOTN  cap_cmim w=12.86u l=12.86u              ; 1.25 pF
XCS2N1  TOPN   SBOTN  cap_cmim w=12.86u l=12.86u
XCS2N2  TOPN   SBOTN  cap_cmim w=12.86u l=12.86u
XCS2N3  TOPN   SBOTN  cap_cmim w=12.86u l=12.86u
XCS2N4  TOPN   SBOTN  cap_cmim w=12.86u l=12.86u
CS2PB  SBOTP  VSS  12.5f                                          ; estimated bottom plate
CS2NB  SBOTN  VSS  12.5f                                          ; estimated bottom plate

XSBPN  SBOTP P1D   OUT1P VSS  sg13_hv_nmos w=4u   l=0.45u         ; 2 kOhm with the pmos, 3 ns
XSBPP  SBOTP P1DB  OUT1P VDDA sg13_hv_pmos w=8u   l=0.4u
XSBNN  SBOTN P1D   OUT1N VSS  sg13_hv_nmos w=4u   l=0.45u
XSBNP  SBOTN P1DB  OUT1N VDDA sg13_hv_pmos w=8u   l=0.4u
XSCPN  SBOTP P2D   VCM   VSS  sg13_hv_nmos w=4u   l=0.45u
XSCPP  SBOTP P2DB  VCM   VDDA sg13_hv_pmos w=8u   l=0.4u
XSCNN  SBOTN P2D   VCM   VSS  sg13_hv_nmos w=4u   l=0.45u
XSCNP  SBOTN P2DB  VCM   VDDA sg13_hv_pmos w=8u   l=0.4u

* ------------------------------------------------------------------ feedback capacitors

XCFBP0  TOPP   FBOTP  cap_cmim w=12.86u l=12.86u              ; 0.5 pF
XCFBP1  TOPP   FBOTP  cap_cmim w=12.86u l=12.86u
XCFBN0  TOPN   FBOTN  cap_cmim w=12.86u l=12.86u              ; 0.5 pF
XCFBN1  TOPN   FBOTN  cap_cmim w=12.86u l=12.86u
CFBPB  FBOTP  VSS  5f                                             ; estimated bottom plate
CFBNB  FBOTN  VSS  5f                                             ; estimated bottom plate

* BIT = 1 puts FBOTN at VSS and FBOTP at VDDA in p1. Series pairs do the
* gating, so the reference levels see no logic gate.
XFNA   FBOTN P1D   FNA   VSS  sg13_hv_nmos w=4u   l=0.45u
XFNB   FNA   BIT   VSS   VSS  sg13_hv_nmos w=4u   l=0.45u
XFNC   FBOTN P1DB  FNC   VDDA sg13_hv_pmos w=8u   l=0.4u
XFND   FNC   BIT   VDDA  VDDA sg13_hv_pmos w=8u   l=0.4u
XFPA   FBOTP P1D   FPA   VSS  sg13_hv_nmos w=4u   l=0.45u
XFPB   FPA   BITB  VSS   VSS  sg13_hv_nmos w=4u   l=0.45u
XFPC   FBOTP P1DB  FPC   VDDA sg13_hv_pmos w=8u   l=0.4u
XFPD   FPC   BITB  VDDA  VDDA sg13_hv_pmos w=8u   l=0.4u
XFCPN  FBOTP P2D   VCM   VSS  sg13_hv_nmos w=4u   l=0.45u
XFCPP  FBOTP P2DB  VCM   VDDA sg13_hv_pmos w=8u   l=0.4u
XFCNN  FBOTN P2D   VCM   VSS  sg13_hv_nmos w=4u   l=0.45u
XFCNP  FBOTN P2DB  VCM   VDDA sg13_hv_pmos w=8u   l=0.4u

* ------------------------------------------------------------------ top-plate switches
XTVPN  TOPP  P1    VCM   VSS  sg13_hv_nmos w=4u   l=0.45u
XTVPP  TOPP  P1B   VCM   VDDA sg13_hv_pmos w=8u   l=0.4u
XTVNN  TOPN  P1    VCM   VSS  sg13_hv_nmos w=4u   l=0.45u
XTVNP  TOPN  P1B   VCM   VDDA sg13_hv_pmos w=8u   l=0.4u
XTIPN  TOPP  P2    INP2  VSS  sg13_hv_nmos w=8u   l=0.45u        ; carries CS2 and CFB2 charge
XTIPP  TOPP  P2B   INP2  VDDA sg13_hv_pmos w=16u  l=0.4u
XTINN  TOPN  P2    INN2  VSS  sg13_hv_nmos w=8u   l=0.45u
XTINP  TOPN  P2B   INN2  VDDA sg13_hv_pmos w=16u  l=0.4u

.ends integrator2
