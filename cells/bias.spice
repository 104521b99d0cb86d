* ==============================================================================
* bias.spice  constant-gm current reference with start-up
* ==============================================================================

.subckt bias IBIAS1 IBIAS2 VDDA VSS

* ------------------------------------------------------------------ core
XMP1   VBN   VBP   VDDA  VDDA  sg13_hv_pmos w=10u  l=4u   ng=1   ; long, low Vds sensitivity
XMP2   VBP   VBP   VDDA  VDDA  sg13_hv_pmos w=10u  l=4u   ng=1   ; as XMP1
XMN1   VBN   VBN   VSS   VSS   sg13_hv_nmos w=20u  l=4u   ng=2   ; W/L 5, moderate inversion at 10 uA
XMN2   VBP   VBN   RS    VSS   sg13_hv_nmos w=80u  l=4u   ng=8   ; K = 4
XR1    RS    VSS   VSS   rppd  w=1u   l=39u  b=0                  ; about 10 kOhm sets 10 uA

* ------------------------------------------------------------------ outputs
XMO1   IBIAS1 VBN  VSS   VSS   sg13_hv_nmos w=28u  l=4u   ng=2   ; 1.4:1, so ota1 slews on 11 uA at ss and -40 C
XMO2   IBIAS2 VBN  VSS   VSS   sg13_hv_nmos w=20u  l=4u   ng=2   ; as XMN1

* ------------------------------------------------------------------ start-up
* START rises with the supply while VBN is low and pulls VBP down. Once the
* core runs, XMS3 holds START near VSS and XMS1 is off.
XMS2   START VSS   VDDA  VDDA  sg13_hv_pmos w=1u   l=80u  ng=1   ; weak pull-up, about 2 uA
XMS3   START VBN   VSS   VSS   sg13_hv_nmos w=10u  l=1u   ng=1   ; pulls START low once VBN is up, outweighs the 2 uA pull-up
XMS1   VBP   START VSS   VSS   sg13_hv_nmos w=1u   l=1u   ng=1   ; small injector, off in normal operation

.ends bias
