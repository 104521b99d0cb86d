* ==============================================================================
* shield.spice  guard driver following the sensor's phases
* ==============================================================================

.subckt shield SHIELD VSHIELD P1 P1B P2 P2B VDDA VSS

* p1, guard to VDDA
* The guard takes 49.5 pC a cycle at 30 pF, so it charges from VDDA here and
* returns through its own VSHIELD pin, never through VCM.
XMcp SHIELD P1B VDDA VDDA sg13_hv_pmos w=100u l=0.4u ng=20     ; about 100 ohm, 3 ns with 30 pF

* p2, guard to VSHIELD
XMdn SHIELD P2  VSHIELD VSS  sg13_hv_nmos w=40u l=0.45u ng=8   ; about 150 ohm together at VDDA/2
XMdp SHIELD P2B VSHIELD VDDA sg13_hv_pmos w=80u l=0.4u  ng=16    ; pmos half of the gate, twice the nmos width

Cwire SHIELD VSS 0.5p                                           ; estimated guard wiring to the pad

.ends shield
