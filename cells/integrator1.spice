* ==============================================================================
* integrator1.spice  first integrator with sensor switches
* ==============================================================================

.include ota1.spice
.include cmfb1.spice

.subckt integrator1 SENSE SUM VCM OUT1P OUT1N IBIAS1 P1 P1B P1D P1DB P2 P2B P2D P2DB RESET RESETB VDDA VSS

* ------------------------------------------------------------------ amplifier and CMFB
XOTA   SUM VCM OUT1P OUT1N CMS VREF IBIAS1 VDDA VSS ota1
XCMFB  OUT1P OUT1N CMS VREF VCM P1 P1B P2 P2B VDDA VSS cmfb1

* ------------------------------------------------------------------ sensor switches
XSC    SENSE P1B VDDA  VDDA  sg13_hv_pmos w=80u  l=0.4u  ng=8    ; 59 Ohm, 74 Ohm at the slow corner
XSDN   SENSE P2  SUM   VSS   sg13_hv_nmos w=50u  l=0.45u ng=5    ; with XSDP 55 Ohm at VCM, 71 Ohm slow
XSDP   SENSE P2B SUM   VDDA  sg13_hv_pmos w=100u l=0.4u  ng=10

* ------------------------------------------------------------------ reset
XRIN   SUM   RESET  OUT1P VSS   sg13_hv_nmos w=40u l=0.45u ng=4     ; 70 Ohm, carries the sensor dump in reset
XRIP   SUM   RESETB OUT1P VDDA  sg13_hv_pmos w=80u l=0.4u  ng=8
XRNN   OUT1N RESET  VCM   VSS   sg13_hv_nmos w=10u l=0.45u ng=1     ; holds OUT1N at VCM for the CMFB precharge
XRNP   OUT1N RESETB VCM   VDDA  sg13_hv_pmos w=20u l=0.4u  ng=2
XRCN   CMS   RESET  VREF  VSS   sg13_hv_nmos w=1u  l=0.45u ng=1     ; capacitive node, minimum size
XRCP   CMS   RESETB VREF  VDDA  sg13_hv_pmos w=2u  l=0.4u  ng=1

* ------------------------------------------------------------------ output compensation
* 15 pF on OUT1P keeps the hold and reset crossover near 30 MHz, below the
* load mirror poles. OUT1N is outside the differential loop, and 7.4 pF there
* keeps its p2 excursion above VSS + 0.2 V without slowing the CMFB much.
XCCP   OUT1P VSS cap_cmim w=100u l=100u
XCCN   OUT1N VSS cap_cmim w=70u  l=70u

* ------------------------------------------------------------------ CI1 array, 40 x 1 pF
XCI01  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI02  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI03  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI04  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI05  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI06  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI07  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI08  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI09  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI10  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI11  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI12  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI13  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI14  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI15  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI16  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI17  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI18  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI19  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI20  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI21  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI22  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI23  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI24  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI25  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI26  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI27  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI28  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI29  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI30  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI31  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI32  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI33  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI34  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI35  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI36  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI37  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI38  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI39  SUM   OUT1P cap_cmim w=25.79u l=25.79u
XCI40  SUM   OUT1P cap_cmim w=25.79u l=25.79u

* ------------------------------------------------------------------ CI1 dummies
XCD01  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD02  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD03  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD04  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD05  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD06  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD07  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD08  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD09  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD10  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD11  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD12  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD13  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD14  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD15  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD16  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD17  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD18  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD19  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD20  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD21  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD22  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD23  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD24  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD25  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD26  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD27  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD28  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD29  VCM   VCM   cap_cmim w=25.79u l=25.79u
XCD30  VCM   VCM   cap_cmim w=25.79u l=25.79u

* ------------------------------------------------------------------ estimated parasitics
* Estimates: CI1 bottom plate at 1% of 40 pF, and wiring until the layout is extracted.
CBCI   OUT1P VSS  0.4p
CWS    SUM   VSS  0.2p
CWP    OUT1P VSS  0.2p
CWN    OUT1N VSS  0.2p

.ends integrator1
