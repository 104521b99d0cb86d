* ==============================================================================
* integrator1.spice  first integrator with sensor switches
* ==============================================================================

.include ota1.spice
.include cmfb1.spice

.subckt integrator1 SENSE SUM VCM OUT1P OUT1N IBIAS1 INP CMSENSE CMGATE P1 P1B P1D P1DB P2 P2B P2D P2DB RESET RESETB VDDA VSS

* ------------------------------------------------------------------ amplifier and CMFB
XOTA   SUM INP OUT1P OUT1N CMGATE VREF IBIAS1 VCM VDDA VSS ota1
XCMFB  OUT1P OUT1N CMSENSE VREF VCM P1 P1B P2 P2B VDDA VSS cmfb1

* ------------------------------------------------------------------ sensor switches
XSC    SENSE P1B VDDA  VDDA  sg13_hv_pmos w=80u  l=0.4u  ng=8    ; 59 Ohm, 74 Ohm at the slow corner
XSDN   SENSE P2  SUM   VSS   sg13_hv_nmos w=50u  l=0.45u ng=5    ; with XSDP 55 Ohm at VCM, 71 Ohm slow
XSDP   SENSE P2B SUM   VDDA  sg13_hv_pmos w=100u l=0.4u  ng=10   ; pmos half of the dump gate, twice the nmos width

* ------------------------------------------------------------------ reset
XRIN   SUM   RESET  OUT1P VSS   sg13_hv_nmos w=40u l=0.45u ng=4     ; 70 Ohm, carries the sensor dump in reset
XRIP   SUM   RESETB OUT1P VDDA  sg13_hv_pmos w=80u l=0.4u  ng=8  ; pmos half of the reset gate, twice the nmos width
XRNN   OUT1N RESET  VCM   VSS   sg13_hv_nmos w=10u l=0.45u ng=1     ; holds OUT1N at VCM for the CMFB precharge
XRNP   OUT1N RESETB VCM   VDDA  sg13_hv_pmos w=20u l=0.4u  ng=2  ; pmos half of the gate, twice the nmos width
XRCN   CMSENSE RESET VREF  VSS   sg13_hv_nmos w=1u  l=0.45u ng=1     ; capacitive node, minimum size
XRCP   CMSENSE RESETB VREF  VDDA  sg13_hv_pmos w=2u  l=0.4u  ng=1  ; pmos half of the gate, minimum size

* ------------------------------------------------------------------ output compensation
* 15 pF on OUT1P keeps the hold and reset crossover near 40 MHz, below the
* load mirror poles, and XRZ puts a zero just above it against the mirror
* poles' phase. A larger XCCP would cost settling at the slow corner. OUT1N is
* outside the differential loop, and 7.4 pF there keeps its p2 excursion
* above VSS + 0.2 V without slowing the CMFB much.
XCCP   ZP    VSS cap_cmim w=100u l=100u                          ; 15 pF, hold and reset crossover near 40 MHz
XRZ    OUT1P ZP  VSS rppd w=4u l=2.8u                            ; 200 Ohm, zero near 53 MHz
XCCN   OUT1N VSS cap_cmim w=70u  l=70u                           ; 7.4 pF, keeps OUT1N above VSS + 0.2 V in p2

* ------------------------------------------------------------------ CI1 array, 40 x 1 pF
XCI01  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; 1 pF unit of the 40 pF CI1
XCI02  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI03  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI04  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI05  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI06  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI07  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI08  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI09  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI10  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI11  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI12  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI13  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI14  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI15  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI16  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI17  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI18  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI19  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI20  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI21  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI22  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI23  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI24  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI25  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI26  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI27  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI28  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI29  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI30  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI31  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI32  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI33  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI34  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI35  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI36  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI37  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI38  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI39  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01
XCI40  SUM   OUT1P cap_cmim w=25.79u l=25.79u                    ; as XCI01

* ------------------------------------------------------------------ CI1 dummies
XCD01  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD02  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD03  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD04  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD05  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD06  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD07  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD08  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD09  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD10  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD11  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD12  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD13  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD14  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD15  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD16  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD17  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD18  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD19  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD20  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD21  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD22  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD23  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD24  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD25  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD26  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD27  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD28  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD29  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01
XCD30  VCM   VCM   cap_cmim w=25.79u l=25.79u                    ; dummy, same unit as XCI01

.ends integrator1
