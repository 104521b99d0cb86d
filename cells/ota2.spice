* ==============================================================================
* ota2.spice  folded-cascode OTA of the second integrator
* ==============================================================================

.subckt ota2 OUTP OUTN INP INN CMFB VBCM IBIAS VDDA VSS

* ------------------------------------------------------------------ bias
XMPD   IBIAS IBIAS VDDA  VDDA  sg13_hv_pmos w=20u  l=2u   ng=2   ; diode for the 10 uA reference
XMPA   VBCM  IBIAS VDDA  VDDA  sg13_hv_pmos w=20u  l=2u   ng=2   ; 10 uA into the sink replica
XMNA   VBCM  VBCM  VSS   VSS   sg13_hv_nmos w=6u   l=1u   ng=1   ; replica of one 70 uA sink pair at 1/7
XMPB   VBNC  IBIAS VDDA  VDDA  sg13_hv_pmos w=20u  l=2u   ng=2   ; 10 uA for the nmos cascode gate
XMNB   VBNC  VBNC  VSS   VSS   sg13_hv_nmos w=1u   l=3u   ng=1   ; Vgs near 1.0 V, sink Vds 0.3 V
XMNC   VBPC  VBCM  VSS   VSS   sg13_hv_nmos w=6u   l=1u   ng=1   ; 10 uA for the pmos cascode gate
XMPC   VBPC  VBPC  VDDA  VDDA  sg13_hv_pmos w=2u   l=3u   ng=1   ; Vsg near 1.1 V, source Vsd 0.3 V

* ------------------------------------------------------------------ input pair, OUTP follows INP
XMPT   TAIL  IBIAS VDDA  VDDA  sg13_hv_pmos w=160u l=2u   ng=16  ; 80 uA tail
XMP1   FOLDN INP   TAIL  TAIL  sg13_hv_pmos w=120u l=1u   ng=12  ; moderate inversion, gm 0.5 mS
XMP2   FOLDP INN   TAIL  TAIL  sg13_hv_pmos w=120u l=1u   ng=12  ; as XMP1

* ------------------------------------------------------------------ folding sinks
* CMFB drives half of each sink. VBCM is its level when the output common
* mode sits at VCM.
XMN1F  FOLDP VBCM  VSS   VSS   sg13_hv_nmos w=21u  l=1u   ng=3   ; fixed half, 35 uA
XMN1C  FOLDP CMFB  VSS   VSS   sg13_hv_nmos w=21u  l=1u   ng=3   ; common-mode half, 35 uA
XMN2F  FOLDN VBCM  VSS   VSS   sg13_hv_nmos w=21u  l=1u   ng=3   ; as XMN1F
XMN2C  FOLDN CMFB  VSS   VSS   sg13_hv_nmos w=21u  l=1u   ng=3   ; as XMN1F

* ------------------------------------------------------------------ cascodes
XMN3   OUTP  VBNC  FOLDP VSS   sg13_hv_nmos w=20u  l=0.5u ng=2   ; 30 uA, folding pole above 150 MHz
XMN4   OUTN  VBNC  FOLDN VSS   sg13_hv_nmos w=20u  l=0.5u ng=2   ; as XMN3
XMP3   SRCP  IBIAS VDDA  VDDA  sg13_hv_pmos w=60u  l=2u   ng=6   ; 30 uA source
XMP4   SRCN  IBIAS VDDA  VDDA  sg13_hv_pmos w=60u  l=2u   ng=6   ; as XMP3
XMP5   OUTP  VBPC  SRCP  VDDA  sg13_hv_pmos w=40u  l=0.5u ng=4   ; cascode, keeps 0.5 V headroom
XMP6   OUTN  VBPC  SRCN  VDDA  sg13_hv_pmos w=40u  l=0.5u ng=4   ; as XMP5

.ends ota2
