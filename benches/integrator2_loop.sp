* integrator2_loop: loop gain of integrator2 in p2 and p1
* ==============================================================================
* integrator2_loop.sp  loop gain of the second integrator
* ==============================================================================

.param vcm    = {vdd/2}
.param lbig   = 1e12
.param cbig   = 1

* ------------------------------------------------------------------ supplies
Vdda   vdda   0      {vdd}
Vcm    vcmsrc 0      {vcm}
Rcm    vcmsrc vcm    2
Ccm    vcm    0      100n
Ibias2 ibias2 0      10u
Ibiasc cibias2 0     10u

* ------------------------------------------------------------------ phases held in p2
Vp1    p1     0      0
Vp1b   p1b    0      {vdd}
Vp1d   p1d    0      0
Vp1db  p1db   0      {vdd}
Vp2    p2     0      {vdd}
Vp2b   p2b    0      0
Vp2d   p2d    0      {vdd}
Vp2db  p2db   0      0
Vrst   reset  0      0
Vrstb  resetb 0      {vdd}
Vbit   bit    0      {vdd}
Vbitb  bitb   0      0
Vo1p   out1p  0      {vcm}
Vo1n   out1n  0      {vcm}

* ------------------------------------------------------------------ integrator2 in p2
* The OTA and CMFB are the cells. The capacitor network and its switches copy
* integrator2 so that the loop can be opened at the OTA inputs (inp2, inn2
* against the network nodes netp, netn) and at the CMFB gate (cmfbg against
* cmfb).
Xota   out2p out2n inp2 inn2 cmfbg vbcm ibias2 vdda 0 ota2
Xcmfb  out2p out2n cmfb vbcm vcm p1 p1b p2 p2b reset resetb vdda 0 cmfb2

XCI2P0  netn   out2p  cap_cmim w=12.86u l=12.86u
XCI2P1  netn   out2p  cap_cmim w=12.86u l=12.86u
XCI2P2  netn   out2p  cap_cmim w=12.86u l=12.86u
XCI2P3  netn   out2p  cap_cmim w=12.86u l=12.86u
XCI2P4  netn   out2p  cap_cmim w=12.86u l=12.86u
XCI2P5  netn   out2p  cap_cmim w=12.86u l=12.86u
XCI2P6  netn   out2p  cap_cmim w=12.86u l=12.86u
XCI2P7  netn   out2p  cap_cmim w=12.86u l=12.86u
XCI2N0  netp   out2n  cap_cmim w=12.86u l=12.86u
XCI2N1  netp   out2n  cap_cmim w=12.86u l=12.86u
XCI2N2  netp   out2n  cap_cmim w=12.86u l=12.86u
XCI2N3  netp   out2n  cap_cmim w=12.86u l=12.86u
XCI2N4  netp   out2n  cap_cmim w=12.86u l=12.86u
XCI2N5  netp   out2n  cap_cmim w=12.86u l=12.86u
XCI2N6  netp   out2n  cap_cmim w=12.86u l=12.86u
XCI2N7  netp   out2n  cap_cmim w=12.86u l=12.86u
CI2PB  out2p  0      20f
CI2NB  out2n  0      20f
XRSPN  netn   reset  out2p 0    sg13_hv_nmos w=2u   l=0.45u
XRSPP  netn   resetb out2p vdda sg13_hv_pmos w=4u   l=0.4u
XRSNN  netp   reset  out2n 0    sg13_hv_nmos w=2u   l=0.45u
XRSNP  netp   resetb out2n vdda sg13_hv_pmos w=4u   l=0.4u

XCS2P0  topp   sbotp  cap_cmim w=12.86u l=12.86u
XCS2P1  topp   sbotp  cap_cmim w=12.86u l=12.86u
XCS2P2  topp   sbotp  cap_cmim w=12.86u l=12.86u
XCS2P3  topp   sbotp  cap_cmim w=12.86u l=12.86u
XCS2P4  topp   sbotp  cap_cmim w=12.86u l=12.86u
XCS2N0  topn   sbotn  cap_cmim w=12.86u l=12.86u
XCS2N1  topn   sbotn  cap_cmim w=12.86u l=12.86u
XCS2N2  topn   sbotn  cap_cmim w=12.86u l=12.86u
XCS2N3  topn   sbotn  cap_cmim w=12.86u l=12.86u
XCS2N4  topn   sbotn  cap_cmim w=12.86u l=12.86u
CS2PB  sbotp  0      12.5f
CS2NB  sbotn  0      12.5f
XSBPN  sbotp  p1d    out1p 0    sg13_hv_nmos w=4u   l=0.45u
XSBPP  sbotp  p1db   out1p vdda sg13_hv_pmos w=8u   l=0.4u
XSBNN  sbotn  p1d    out1n 0    sg13_hv_nmos w=4u   l=0.45u
XSBNP  sbotn  p1db   out1n vdda sg13_hv_pmos w=8u   l=0.4u
XSCPN  sbotp  p2d    vcm   0    sg13_hv_nmos w=4u   l=0.45u
XSCPP  sbotp  p2db   vcm   vdda sg13_hv_pmos w=8u   l=0.4u
XSCNN  sbotn  p2d    vcm   0    sg13_hv_nmos w=4u   l=0.45u
XSCNP  sbotn  p2db   vcm   vdda sg13_hv_pmos w=8u   l=0.4u

XCFBP0  topp   fbotp  cap_cmim w=12.86u l=12.86u
XCFBP1  topp   fbotp  cap_cmim w=12.86u l=12.86u
XCFBN0  topn   fbotn  cap_cmim w=12.86u l=12.86u
XCFBN1  topn   fbotn  cap_cmim w=12.86u l=12.86u
CFBPB  fbotp  0      5f
CFBNB  fbotn  0      5f
XFNA   fbotn  p1d    fna   0    sg13_hv_nmos w=4u   l=0.45u
XFNB   fna    bit    0     0    sg13_hv_nmos w=4u   l=0.45u
XFNC   fbotn  p1db   fnc   vdda sg13_hv_pmos w=8u   l=0.4u
XFND   fnc    bit    vdda  vdda sg13_hv_pmos w=8u   l=0.4u
XFPA   fbotp  p1d    fpa   0    sg13_hv_nmos w=4u   l=0.45u
XFPB   fpa    bitb   0     0    sg13_hv_nmos w=4u   l=0.45u
XFPC   fbotp  p1db   fpc   vdda sg13_hv_pmos w=8u   l=0.4u
XFPD   fpc    bitb   vdda  vdda sg13_hv_pmos w=8u   l=0.4u
XFCPN  fbotp  p2d    vcm   0    sg13_hv_nmos w=4u   l=0.45u
XFCPP  fbotp  p2db   vcm   vdda sg13_hv_pmos w=8u   l=0.4u
XFCNN  fbotn  p2d    vcm   0    sg13_hv_nmos w=4u   l=0.45u
XFCNP  fbotn  p2db   vcm   vdda sg13_hv_pmos w=8u   l=0.4u

XTVPN  topp   p1     vcm   0    sg13_hv_nmos w=4u   l=0.45u
XTVPP  topp   p1b    vcm   vdda sg13_hv_pmos w=8u   l=0.4u
XTVNN  topn   p1     vcm   0    sg13_hv_nmos w=4u   l=0.45u
XTVNP  topn   p1b    vcm   vdda sg13_hv_pmos w=8u   l=0.4u
XTIPN  topp   p2     netp  0    sg13_hv_nmos w=8u   l=0.45u
XTIPP  topp   p2b    netp  vdda sg13_hv_pmos w=16u  l=0.4u
XTINN  topn   p2     netn  0    sg13_hv_nmos w=8u   l=0.45u
XTINP  topn   p2b    netn  vdda sg13_hv_pmos w=16u  l=0.4u

* ------------------------------------------------------------------ the cell itself
* The cell is held in p2 with the same DC paths (through its inner nets), so
* that its operating point checks the copy above.
Xcell  out1p out1n cout2p cout2n bit bitb vcm cibias2 p1 p1b p1d p1db p2 p2b p2d p2db
+      reset resetb vdda 0 integrator2
Cqcp   cout2p 0      50f
Cqcn   cout2n 0      50f
Cwcp   cout2p 0      0.5p
Cwcn   cout2n 0      0.5p
Lcdcp  cout2n xcell.inp2  {lbig}
Lcdcn  cout2p xcell.inn2  {lbig}
Bccdc  ccmfbdc 0     v = v(xcell.vbcm)+(v(cout2p)+v(cout2n))/2-v(vcm)
Lcdcc  ccmfbdc xcell.cmfb {lbig}

* quantizer input and wiring
Cqp    out2p  0      50f
Cqn    out2n  0      50f
Cwp    out2p  0      0.5p
Cwn    out2n  0      0.5p

* ------------------------------------------------------------------ DC paths
* The network nodes and the CMFB node hold only capacitors in p2. Their DC
* point comes through inductors that are open at AC: unity feedback on the
* network, and the steady-state CMFB level VBCM + (output common mode - VCM).
Ldcp   out2n  netp   {lbig}
Ldcn   out2p  netn   {lbig}
Bcmdc  cmfbdc 0      v = v(vbcm)+(v(out2p)+v(out2n))/2-v(vcm)
Ldcc   cmfbdc cmfb   {lbig}

* ------------------------------------------------------------------ loop breaks
Lbrp   netp   inp2   {lbig}
Lbrn   netn   inn2   {lbig}
Lbrc   cmfb   cmfbg  {lbig}
Cinp   inp2   injp   {cbig}
Cinn   inn2   injn   {cbig}
Cinc   cmfbg  injc   {cbig}
Vinjp  injp   0      dc 0 ac 0.5
Vinjn  injn   0      dc 0 ac -0.5
Vinjc  injc   0      dc 0 ac 0

.control
save v(cout2p) v(cout2n) v(out2p) v(out2n) v(netp) v(netn) v(inp2) v(inn2) v(cmfb) v(cmfbg) v(vcm) v(vbcm)
op
let vocm = (v(out2p)+v(out2n))/2
let vod = v(out2p)-v(out2n)
echo "out_cm_v = $&vocm"
let cell_vocm = (v(cout2p)+v(cout2n))/2
let copy_error = 1000*abs(cell_vocm-vocm)
echo "out_diff_mv = $&vod"
echo "cell_out_cm_v = $&cell_vocm"
echo "cell_copy_error_mv = $&copy_error"

* ------------------------------------------------------------------ p2, differential
ac dec 40 10 2g
let loopd = -(v(netp)-v(netn))/(v(inp2)-v(inn2))
let loopd_db = db(loopd)
let loopd_ph = 180/pi*cph(loopd)
let ota_db = db((v(out2p)-v(out2n))/(v(inp2)-v(inn2)))
meas ac ugf_d when loopd_db=0
meas ac ph_d find loopd_ph at=ugf_d
meas ac gain_dc find ota_db at=100
let pm_d = 180+ph_d
let ugf_d_mhz = ugf_d/1e6
set pm_p2 = $&pm_d
set ugf_p2 = $&ugf_d_mhz
set gain_p2 = $&gain_dc

* ------------------------------------------------------------------ p2, common mode
alter vinjp ac = 0
alter vinjn ac = 0
alter vinjc ac = 1
ac dec 40 10 2g
let loopc = -v(cmfb)/v(cmfbg)
let loopc_db = db(loopc)
let loopc_ph = 180/pi*cph(loopc)
meas ac ugf_c when loopc_db=0
meas ac ph_c find loopc_ph at=ugf_c
let pm_c = 180+ph_c
let ugf_c_mhz = ugf_c/1e6
set cm_pm_p2 = $&pm_c
set cm_ugf_p2 = $&ugf_c_mhz

* ------------------------------------------------------------------ p1, common mode
* In p1 the OTA holds on CI2 alone and the refresh capacitors join the
* CMFB node, so both loops are checked there too.
let vsupply = @vdda[dc]
set vs = $&vsupply
alter vp1 dc = $vs
alter vp1b dc = 0
alter vp1d dc = $vs
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2b dc = $vs
alter vp2d dc = 0
alter vp2db dc = $vs
ac dec 40 10 2g
let loopc = -v(cmfb)/v(cmfbg)
let loopc_db = db(loopc)
let loopc_ph = 180/pi*cph(loopc)
meas ac ugf_c when loopc_db=0
meas ac ph_c find loopc_ph at=ugf_c
let pm_c = 180+ph_c
let ugf_c_mhz = ugf_c/1e6
set cm_pm_p1 = $&pm_c
set cm_ugf_p1 = $&ugf_c_mhz

* ------------------------------------------------------------------ p1, differential
alter vinjp ac = 0.5
alter vinjn ac = -0.5
alter vinjc ac = 0
ac dec 40 10 2g
let loopd = -(v(netp)-v(netn))/(v(inp2)-v(inn2))
let loopd_db = db(loopd)
let loopd_ph = 180/pi*cph(loopd)
let ota_db = db((v(out2p)-v(out2n))/(v(inp2)-v(inn2)))
meas ac ugf_d when loopd_db=0
meas ac ph_d find loopd_ph at=ugf_d
meas ac gain_dc find ota_db at=100
let pm_d = 180+ph_d
let ugf_d_mhz = ugf_d/1e6
set pm_p1 = $&pm_d
set ugf_p1 = $&ugf_d_mhz

* ------------------------------------------------------------------ figures
let pm_a = $pm_p2
let pm_b = $pm_p1
let cm_a = $cm_pm_p2
let cm_b = $cm_pm_p1
let pm_low = pm_a*(pm_a le pm_b) + pm_b*(pm_a gt pm_b)
let cm_low = cm_a*(cm_a le cm_b) + cm_b*(cm_a gt cm_b)
echo "phase_margin_deg = $&pm_low"
echo "cm_phase_margin_deg = $&cm_low"
echo "p2_phase_margin = $pm_p2"
echo "p1_phase_margin = $pm_p1"
echo "p2_cm_phase_margin = $cm_pm_p2"
echo "p1_cm_phase_margin = $cm_pm_p1"
echo "ugf_mhz = $ugf_p2"
echo "p1_ugf_mhz = $ugf_p1"
echo "cm_ugf_mhz = $cm_ugf_p2"
echo "p1_cm_ugf_mhz = $cm_ugf_p1"
echo "gain_db = $gain_p2"
.endc

.end
