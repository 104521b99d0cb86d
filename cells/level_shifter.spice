* ==============================================================================
* level_shifter.spice  1.2 V to VDDA level shifter
* ==============================================================================

.subckt level_shifter IN_LV OUT OUTB VDDA VDDL VSS

* input buffer
Xinvert   inb   IN_LV  VDDL VSS sg13g2_inv_1
Xrestore  inp   inb    VDDL VSS sg13g2_inv_1

* cross-coupled stage
XMN1 OUTB inp  VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=2   ; 1.08 V gate drive must overpower MP1 at ss, -40 C
XMN2 OUT  inb  VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=2        ; as XMN1
XMP1 OUTB OUT  VDDA VDDA sg13_hv_pmos w=0.6u l=1u           ; weak and long, so the contention stays short
XMP2 OUT  OUTB VDDA VDDA sg13_hv_pmos w=0.6u l=1u                ; as XMP1

.ends level_shifter
