=======================
jonquil-touch failures
=======================

Each design failure met while building the channel is kept here with its
cause and its fix.

1. Controller saw two clock edges per cycle
===========================================

Cause: the first co-simulation of the controller used an analog-to-digital
bridge with a 0.4 to 0.8 V undefined band. Each clock edge passed through X
on its way, and 0 to X and X to 1 are both rising edges in Verilog, so the
integrator reset lasted half a nanosecond instead of one cycle.

Fix: the bridges into the controller switch at VDDL/2 with no undefined
band (``benches/conversion_run.sp``).

2. Channel benches had no operating point
=========================================

Cause: the non-overlap decode of the phase generator and the capacitor-only
nodes of the switched-capacitor blocks gave ngspice no operating point once
the blocks were joined. Every method, the transient one too, ended with NaN
on every node. The phase generator alone also failed at ss and -40 C.

Fix: the channel-level benches start the transient from every inner node at
zero (``uic``) with the VCM and VSHIELD reservoirs charged, and a 1 TOhm
shunt from every node keeps the capacitor-only nodes defined
(``rshunt=1e12`` in the sign-off options).

3. Phase generator delay line made the conversion too slow
==========================================================

Cause: the first phase generator took its gap and hold delays from a chain of
29 ``sg13g2_dlygate4sd3_1`` cells. Every clock edge rippled through about 230
thin-oxide devices over 12 ns, and the transient needed about 750 steps an
edge, so a 36 us conversion took more than 25 minutes.

Fix: one rppd and cap_cmim section a tap with a pair of inverters
(``clock_delay`` in ``cells/phase_generator.spice``). The gap is 8.2, 9.8
and 12.3 ns at the fast, typical and slow corners (phase_generator bench,
schematic).

4. Conversion transient stopped with a time step too small
==========================================================

Cause: any XSPICE instance in a deck, here the bridges and the d_cosim of the
controller, makes ngspice cut its truncation tolerance (trtol) from 7 to 1,
so the channel took about five times more steps at each clock edge. Raising
the charge tolerance to win them back let the steps grow past what the
SG13G2 MOS models converge on, and the transient stopped at a clock edge
with a time step of 1.25e-20 s.

Fix: the charge tolerance stays at its default, and the phase generator
takes far fewer steps an edge (failure 3). A 64-cycle conversion of the
whole channel takes about 8 minutes of one core at the typical corner.

The same stop hit the channel decks without XSPICE (shield, supply) about
14 ns after a clock edge, where P1 closes the switches to VCM, with
ngspice's default truncation tolerance. Every simulation of the project now
runs with ``trtol=1``, the value that ngspice forces in the conversion deck,
and none has stopped since.

5. Reset latch output shorted to its input
==========================================

Cause: a local net of the phase generator named ``reset_lv`` merged with the
port RESET_LV, because SPICE names are not case sensitive, so RESET simply
followed RESET_LV.

Fix: the retimed net is ``reset_held``.

6. Thin-oxide input kicked by the 3.3 V bit edge
================================================

Cause: a single hv inverter from VDDL, driven by the fast BITB edge, kicked
its output to 1.30 V at typical through its gate-drain capacitance.

Fix: two hv inverters from VDDL, the first with L = 1 um, ahead of
``sg13g2_buf_1``. The peak on thin oxide is 1.27 V at typical and 1.36 V at
the fast corner (quantizer bench, schematic).

7. First-integrator hold margin of 34 degrees
=============================================

Cause: the load mirror pole of ota1 (about 70 MHz) sat at the crossover of
the hold and reset states (65 MHz), where the feedback factor is near 1 and
OUT1P carries only about 6 pF.

Fix: a smaller input-pair drain relative to the loads and 15 pF on OUT1P,
for a 31 MHz crossover and 57 degrees (integrator1_loop, schematic).

8. OUT1N ran to a rail in the loop bench
========================================

Cause: with the CMFB1 sense node tied straight to its reference at DC, the
common-mode loop was open, and any imbalance drove OUT1N to 2.67 V.

Fix: the bench ties the sense node at DC to the level that the precharged
sense capacitors hold, so the common-mode loop stays closed at DC.

9. OUT1N fell near VSS without a capacitor of its own
=====================================================

Cause: with no capacitor on OUT1N the fast CMFB moved OUT1N's current into
OUT1P, the hold margin fell from 62 to 46 degrees, and OUT1N dipped to
0.12 V in p2.

Fix: 7.4 pF on OUT1N. 12 pF there made settling worse.

10. First-integrator offset too large
=====================================

Cause: nmos loads of 5u/1u gave a sigma of 1.9 mV over 30 mismatch samples,
past the row's 4 mV at 3 sigma.

Fix: loads of 15u/1.5u and the source-path nmos at 7.5u/1.5u, for a sigma
of 1.12 mV (offset bench, 30 samples, typical).

11. Bias stayed off without its start-up device
===============================================

Cause: the constant-gm reference has a stable zero-current state. A check
run without the injector rested at 33 pA from all nodes at zero.

Fix: a weak pull-up and an injector on the pmos gate, switched off by the
nmos bias once the core runs. The startup bench settles within the supply
ramp at the three corners (schematic).

12. Conversion stopped at clock edges at the slow and fast corners
==================================================================

Cause: with a maximum step of 10 ns, the quiet second half of each phase was
crossed in long steps, and the first step into the next clock edge sometimes
failed to converge at any size, with or without the controller's XSPICE
instances. The transient stopped with a time step of 1.25e-20 s at 15 to
26 us into the conversion.

Fix: every channel-level transient limits its step to 1 ns, which costs
about a quarter more steps. The conversion deck later moved to a 10 ns limit
held near 1 ns around each clock edge by breakpoints (failure 29). The settling bench uses the same limit in its
long-phase reference run, so both runs carry the same numerical error.

13. Channel decks stopped in their first picosecond
====================================================

Cause: the channel decks started from every node at zero (uic) with VDDA,
VCM and VSHIELD already at their full values. The first step then held a
step in every source, and at some corners and wiring loads it failed to
converge at any size (shield bench at the fast corner after 8.65 ps,
settling bench at 1.25 ps once the inter-block wiring was added). Starting
VDDA from zero instead forward-biased the VSHIELD switch junctions into
VDDA, and starting it from VDDA/2 failed at the slow corner.

Fix: every source of a channel deck ramps up together from zero over 20 ns,
so the start is consistent with all nodes at zero. VCM and VSHIELD sit behind
1 ohm, within the 5 ohm allowed, so their 100 nF reservoirs follow within
100 ns (VCM is 76 uV low at 1 us at the slow corner, settling bench,
schematic).

14. Second-integrator sampling capacitors crossed the wrong way
===============================================================

Cause: the first draft of integrator2 had the CS2 that dumps into INP2
sampling OUT1N, which reverses c1 and turns the loop's second integrator
into positive feedback.

Fix: the CS2 that samples OUT1P dumps into INP2 and the one that samples
OUT1N into INN2. The integrator2_step bench measures c1 = +0.625 and
a2 = +0.250 at the typical corner (schematic).

15. Non-overlap gap too short, then no operating point
======================================================

Cause: one ``sg13g2_dlygate4sd3_1`` stage gives only about 0.4 ns, so the
first gap was 3.2 ns. Feeding the down-shifted VDDA phases back through a
longer delay made the phase generator's operating point fail even at the
typical corner.

Fix: the phases are decoded open-loop from delayed copies of the clock, now
taken from rppd-MIM sections (failure 3). Without feedback the gap is not
checked against the VDDA outputs, so the phase_generator bench measures it
at every corner (8.2 ns at the fast corner).

16. Second-integrator step bench assumed 3.3 V
==============================================

Cause: integrator2_step divided the feedback step by a fixed 3.3 V, so a2
read 0.227 at the slow corner and 0.273 at the fast one.

Fix: the bench divides by the measured supply.

17. One-step settling bench hid the worst step
==============================================

Cause: the first settling bench drove BIT from the bench and measured one
step, OUT1P rising from VCM. It gave 0.101 % at typical and 0.015 % at slow,
while the steps that lower OUT1P settle to only 0.73 % at slow.

Fix: the bench runs the whole channel and takes the worst of the first four
full-scale steps after a reset, both directions from several levels, against
the same steps held ten times longer. It refuses a figure when the two runs
take different bits.

18. Start-up time clamped at zero
=================================

Cause: the startup bench timed the bias from the end of a 1 us ramp and
set a negative time to zero, so the row printed 0 us at the typical and fast
corners whether or not anything had settled. It timed the bias alone, and
ota1 with its CMFB had no time of its own.

Fix: each of two ramps (1 us and 100 us) is timed from VDDA reaching 3.0 V,
the lowest operating supply, to the last entry of the bias current and of
integrator1's own supply current into 5 % of their final values. The figure
is the worst of the four and is printed as measured.

19. Loop benches simulated copies of the integrators
====================================================

Cause: the CMFB sense node and the OTA inputs were inside the integrator
cells, so the loop benches rebuilt the capacitor and switch networks around
ota1, cmfb1, ota2 and cmfb2 to open the loops. A change to a cell had to be
copied into its bench by hand, and once integrator1 is extracted the copies
would have stayed schematic.

Fix: each integrator has the ports that a loop break needs (the OTA's
inputs apart from their networks, the CMFB sense node apart from the OTA's
CMFB gate), and ``cells/channel.spice`` joins them. The loop benches
instantiate the cells alone. The margins are unchanged within 0.9 degrees
(integrator1_loop and integrator2_loop, typical, schematic).

20. DAC array slow to return to VCM at the slow corner
======================================================

Cause: the top-plate and VCM switches of the DAC array were mid-rail
transmission gates sized for typical devices. At ss, 3.0 V and -40 C with
wcs passives the array returned to VCM with a time constant of 36 ns in p1
and reached VSS with 27 ns in p2, against the sensor's 21 ns. About 2.7 mV
(80 fC) was left on the capacitors at the end of p1, which put 0.73 % on a
full-scale step.

Fix: top-plate gates four times wider in p1 and twice in p2, VCM gates
twice as wide, and every series rppd at 0.8 of its length. The residue at
the end of p1 is about 0.05 mV (settling bench, slow, schematic).

21. ota1 short of current at the slow corner
============================================

Cause: the constant-gm reference gives 7.8 uA at the slow corner, against
10.2 uA at typical. On the steps that raise OUT1P, ota1 slewed for about
75 ns, OUT1N fell to 0.70 V and the CMFB sense node to 0.50 V, which cut off
the CMFB sinks. SUM was still 7 mV above VCM late in p2, and the sensor and
the DAC lagged its return, which cost 0.44 %.

Fix: IBIAS1 is mirrored at 1.4:1 (11 uA at slow, 19 uA at fast). Settling
at the slow corner is 0.054 % (settling bench, schematic).

22. Settling bench counted leakage as settling error
====================================================

Cause: at the fast corner about 1 nA leaks into SUM at 85 C, so OUT1P
drifts by about 0.03 mV/us. The long-phase reference held every phase ten
times longer and read the drift of a whole long cycle (0.13 mV) as
settling error.

Fix: each step is read across its own p2 in both runs, from 10 ns before
the preceding hold phase ends to a quarter period after the p2, and the
reference phases are four times longer, still about 20 slow-corner time
constants. The fast-corner figure went from 0.078 % to 0.024 %, and the
slow one barely moved.

23. Stretch settling row printed no figure
==========================================

Cause: at 10 pF with offset code 63 the input ratio is about -1.2, so the
loop overloads, OUT1N reached 0.01 V and the two runs took different bits.

Fix: the settling bench takes the offset code from the sensor, 63 at 20 pF
and 32 at 10 pF, so every step is one full Cref charge. OUT1N stays above
0.49 V in the stretch case at the slow corner.

24. Capacitor bottom plates floating in the drawn core
======================================================

Cause: the Metal5 straps from the capacitor plates stopped at the near edge
of their Metal4 spine, 0.11 um short of the Via4 landing.

Fix: every strap runs across the whole width of its spine. The slip is kept
as a planted fault that LVS catches.

25. Input pair drawn at half width
==================================

Cause: the first interdigitation used 50 um units in the order A B B A A B
B A, which gives 200 um a device, not 400 um.

Fix: 100 um units of 10 fingers.

26. Output capacitor over the MIM area rule
===========================================

Cause: one 100 um by 100 um MIM (10,000 um2) is past the kit's 5,625 um2 a
MIM (MIM.g).

Fix: XCCP is drawn as two 100 um by 50 um halves, which LVS merges. The
extra perimeter adds about 8 fF, 0.05 % of 15 pF.

27. Latch-up rule in the input-pair well
========================================

Cause: with a tap after every four units, fingers of the input pair were
more than 20 um from an n-tap (LU.a).

Fix: a tap after every second unit.

28. Hold margin lost to the mirror-node wiring
==============================================

Cause: in the first drawing the loads and the output stage sat at the far
end of the nmos row, 300 um from the input pair, every finger had its own
drop, and the NA and NB tracks ran side by side at 0.5 um. Extraction put
about 220 fF on each of NA and NB (48 fF between them) and 100 fF on PA and
PB, which lowered the load mirror poles. The hold margin fell from 56.5 to
46.5 degrees at typical and to 45.6 at the fast corner.

Fix: the loads and the output sinks sit under the input pair, the output
sources next to it, the mirror nets keep 3 um from their neighbours in the
channels, and a mirror node's device gets one drop in the middle of its
bar. NA and NB carry 135 fF each and PA and PB 67 fF. The margin is 52.8
degrees at typical and 51.6 at the fast corner, at the highest bias current
(integrator1_loop, extracted).

29. Conversion transient two to three times over its CPU budget
================================================================

Cause: the phase generator's edges set about 80 % of the time steps of a
conversion (about 1770 of 2240 a cycle at typical), in bursts of 150 to 250
steps of 1 to 10 ps at the phase drivers' predriver nodes and the level
shifters. Every step evaluates the whole channel, about 3140 equations, and
device evaluation is 82 % of the CPU time. The settled rest of each phase
was crossed in 1 ns steps. One 64-cycle transient took 26.6 CPU-minutes at
typical on a loaded machine (conversion_10pf, schematic).

Fix, in the conversion deck alone: trapezoidal integration, KLU, and a
10 ns step limit with breakpoints that hold the step near 1 ns over the
24 ns after each clock edge and just before it. Newton iterations fell by
27 % at typical and 26 % at slow with the codes unchanged (1088 and 977 at
10 pF, schematic), and a transient takes about 20 CPU-minutes. That is
still twice the budget of 10 minutes.

30. Slow-corner conversion past the bench's time limit
=======================================================

Cause: on a loaded machine the slow-corner transient ran past the 30-minute
limit of the conversion_10pf bench (stopped at 26.7 CPU-minutes, 32.4
minutes when run without the limit).

Fix: the shorter deck of failure 29, which ran the same transient in 25
wall-minutes on the same machine. The margin is small.

31. Looser relative tolerance stopped the conversion
====================================================

Cause: on the phase generator alone a relative tolerance of 1e-3 instead of
1e-4 took 41 % fewer Newton iterations, so it was tried in the conversion
deck. The transient stopped with a time step too small at 8.26 us at the
typical corner (at node SENSE) and at 2.02 us at the slow corner, as the
first channel runs did before the tolerance was tightened.

Fix: none. The deck keeps 1e-4, and the conversion transient stays over its
CPU budget (``signoff/pending``).

32. Conversion hung in a folder with capital letters
====================================================

Cause: the conversion bench wrote the controller's absolute path into the
d_cosim model line, and ngspice folds model parameters to lower case. In a
clone under a folder with capital letters, Icarus could not open the
folded path, and two of the three transients at the typical corner waited
for the co-simulator for half an hour with no progress.

Fix: each run folder holds a link of a lower-case name to the built
controller, and the deck names the link.

33. Planted layout fault failed to build in CI
==============================================

Cause: the kit's PCell library writes each preprocessed module to a fixed
name in the system's temporary folder, loads it and deletes it. The fault
check builds its two planted layout faults side by side, and in the CI run
of the last change one build deleted ``bondpad_code_pre.py`` while the other
was loading it. The half_output_capacitor fault then had no layout, which
the fault check counts as no catch, and CI failed.

Fix: ``make layout`` gives each KLayout run a temporary folder of its own
(``TMPDIR``) and sets KLAYOUT_PATH for that command alone.

34. Folded extracted fingers moved the offset
=============================================

Cause: Magic extracts each finger of a drawn transistor as a device of its
own, so the first integrator's 45 schematic transistors come back as 238
PSP instances. On the first 6 us of a conversion at typical (10 pF, one
idle core) the extracted core took 361 s against 250 s for the schematic.
A script that folded the fingers sharing all four nets, model, length and
finger width into one device of ng fingers, with the layout's junctions
summed, brought the same 6 us to 181 s and left the conversion codes at
typical and fast unchanged. It also moved the offset: over 200 mismatch
samples at typical, ota1's offset sigma was 1.31 mV with the folded core
against 1.01 mV with Magic's netlist, and the 30-sample row (mean and 3
sigma) read 4.22 mV against its 4 mV limit. The kit's mismatch models draw
the threshold and mobility terms scaled by the device's whole area, but
their width and length terms are absolute (3 nm) for each instance. Magic's
netlist draws the length once for each finger and averages it over the
fingers, while a folded device draws it once, so the short-channel terms
of a folded device carry the whole of their spread.

Fix: not taken. The channel simulates Magic's netlist as before, and the
conversion's CPU time stays over its budget (``signoff/pending``).

35. Offset sample with no operating point
=========================================

Cause: with the folded core of failure 34, sample 9 of the offset deck at
the fast corner found no operating point: gmin stepping, source stepping
and the transient operating point all failed, with the bias block's
start-up node swinging between -1.3 and -0.5 V from one iteration to the
next. The deck leaned on an operating point that a self-biased circuit
need not give.

Fix: the offset deck starts from zero with VCM's reservoir preset to
VDDA/2, and reads the offset over its last 0.2 us as before. On ten other
samples at the fast corner this agreed with the operating point within
0.03 mV, and the failing sample gave 2.24 mV. In the first CI run of that
fix the supplies and phases still stepped to their values at zero, and all
30 samples of the conversion bench stopped at the slow corner with a time
step too small at 10 ps, in the bias block. The supplies, RESET and the
held phases now rise together over 20 ns, as in the channel decks. Over
30 samples at each corner (Magic's netlist) this runs at all three, and at
typical and fast it agrees with the stepped start within 6 uV.

36. SPICE's own trtol stopped most conversions
==============================================

Cause: ngspice cuts trtol to 1 in any deck with XSPICE devices, and setting
it back to 7 (``set xtrtol=7``) took 40 % of the steps off the first 6 us of
a conversion. Over whole conversions at the three corners (folded core), 9
of 9 transients without the step guide and 5 of 9 with it stopped with a
time step too small, between 0.76 and 19 us, most often during the phase
generator's late-tap edge. The four that finished gave the codes of the
sign-off run (1109 at typical and 1182, 1253 and 1326 at fast).

Fix: none; the conversion deck keeps trtol = 1 with the step guide.

37. Conversion transients that stop at random with a time step too small
========================================================================

Cause: with the folded core of failure 34, one of nine conversion
transients (slow, 15 pF) stopped at 33 ns, during the supply ramp, with a
time step too small at node SENSE. Where such stops fall moves with any
change of the step sequence: the same transient with a 9 ns step limit
stopped at the same instant, while with Sparse in place of KLU, with Gear,
with a damping of the trapezoidal rule or without the step guide it ran
past that point. The stops seen (failure 36 as well) sit mostly where the
phase generator's late RC tap drives its inverter through the threshold; no
cause in the circuit was found. Gear, which every other channel deck uses,
costs 31 % more CPU time than the trapezoidal rule.

Fix: the conversion bench runs a transient that stops this way once more,
in a folder of its own, with Gear in place of the trapezoidal rule, and
prints which transient it ran again; a second stop fails the bench.

38. Offset bits read in the first cycle after a code change
===========================================================

Cause: the first charge deck of the model switched each offset bit on for
one cycle. The node between a bit's series switch pair holds its old level
into the next p2 and shares its charge with the bottom plate, so the charge
read for a bit, and for the cycle after it, belonged to the code change and
not to a conversion, where the code is static.

Fix: each code is held for two cycles in ``benches/charge.sp`` and read in
the second; the cycles just after a change are left out of the base
charges.

39. Model codes rose with the sensor faster than the transistors' codes
=======================================================================

Cause: with the charges of the charge deck, the model gave 1114, 1120 and
1130 at 5, 10 and 15 pF (typical) against 1109, 1114 and 1118 from the
transistors. A one-off deck with a 10 pF sensor on code 32 showed every
cycle about 0.55 % short of the charge that the capacitors give, so the
shortfall scaled with the charge, not with a bit. The charge on CI1 was
taken as the cap_cmim value times V(SUM) - V(OUT1P), but the extracted core
adds 155 fF of wiring from SUM to OUT1P and 49 fF from SENSE to OUT1P,
which joins SUM in every p2. Both sit in the feedback path, so every charge
read was 0.5 % low, and the Coff bits took it as a constant charge of their
own.

Fix: the model's CI1 is the cap_cmim value plus the extracted wiring of
both paths. The model then gives 1109, 1114 and 1119 at typical.

40. A figure line split by ngspice's notes
==========================================

Cause: the first model bench at typical stopped with gain1_value_23 missing.
The command benches sent ngspice's stdout and stderr into one file, and
ngspice writes its notes (here the gmin stepping of one operating point)
unbuffered to stderr while its figures wait in the stdout buffer, so a note
landed inside the figure's line.

Fix: stdout and stderr go to files of their own in each run folder, and the
log that the benches read is stdout followed by stderr.

41. Traps of the first integrator's noise bench
===============================================

Cause: four runs of ``benches/integrator1_noise.sp`` gave no usable figure.
.noise stopped when its input source had no AC value; with KLU, ngspice
refused .noise; a charge-noise density in coulombs fell below ngspice's
floor of 1e-38 for noise densities and read as zero; and the integrated
per-device totals of the noise2 plot came out near 1e5 V while the
per-device spectra were correct.

Fix: the deck has an input source of its own (ac 1) that drives nothing,
pins the Sparse solver, takes every charge as a voltage times a capacitance
after integration, and reads device shares from the spectra, not from the
totals.

42. An array element as a task output in Icarus
===============================================

Cause: in the first logic bench, the held-start case passed an element of
an array indexed by a loop variable as a task's output argument, and
Icarus 13 returned X for it, so the case failed on a correct controller.

Fix: the case uses constant indices for the three results.

43. Model runs from a relative folder
=====================================

Cause: the first ``make plots`` stopped because the model was run in its
own folder with the path of its program relative to the project's root.

Fix: ``run_records`` resolves the program and its folder before it runs
vvp.

44. ota1's systematic offset moved with the corner
==================================================

Cause: the offset bench holds integrator1 in reset, where the CMFB does not
act, so a common-mode current error at OUT1P reads as input offset. Three
mirrors copied their diodes at another drain voltage: XM9 sat at VCM against
its replica XMRN at Vds = Vgs and carried 8 % more than the width ratio,
XM7 (L 1 um) copied XM4 (L 1.5 um) 2.8 % high, and XM15 copied XM13 2.6 %
high, all at typical. The sinks and the source errors cancelled only in
part, and the balance moved with the supply, from -1.14 mV at ss_bcs to
+0.65 mV at ff_wcs (a DC deck of integrator1 in reset, schematic, run while
designing and not kept). In this kit the hv nmos copies 6 % high at L = 1 um
for 0.8 V of drain difference, 2.1 % at 2 um and 0.7 % at 4 um.

Fix: XM7, XM8, XM11 and XM12 are copies of the diodes at their L of 2 um,
XMR sits behind a cascode from VCM at about the tail's drain voltage, and
XMRN is sized for XM9's drain at VCM. The same deck then gives -0.22 to
+0.32 mV over the three corners and six crossings. The offset bench also
reads the offset in hold with the CMFB acting, and the row takes the larger
of the two.

45. First-integrator margin near 50 degrees with XCCP alone
===========================================================

Cause: the hold and reset loops cross near 40 MHz, close to the load mirror
pole at NA and NB, and XCCP alone set the crossover. bcs takes 10 % off
XCCP while ss keeps the mirror poles low, so the extracted core had 51.6
degrees at fast and 49.4 degrees at ss_bcs. A larger XCCP would have cost
settling at the slow corner.

Fix: XRZ, 200 Ohm of rppd in series with XCCP, puts a zero near 53 MHz. A
sweep at fast (schematic) gave 54.6, 69.4, 79.3 (p2 72.7), 75.5 and 66.6
degrees for 0, 100, 200, 300 and 450 Ohm.

46. Long CMFB devices lost the common-mode loop
===============================================

Cause: a first redesign of ota1 drew XM9, XM10 and XMRN at L = 4 um to cut
their drain-voltage error. Their gm fell and their gate area loaded the
sense capacitors' divider, and at fast the p2 common-mode loop gain of
integrator1_loop never reached 0 dB (schematic).

Fix: XM9 and XM10 stay at L = 1 um for the CMFB's gain, and the replica's
width takes up their drain-voltage error (failure 44).

47. A cascode on the PA mirror slowed settling
==============================================

Cause: the redesign also put a cascode from VCM on XM11 and XM12 and drew
XM9 at L = 2 um. Settling at slow with 20 pF (schematic) rose from 0.057 %
to 0.26 %, only on steps where OUT1P rises, which XM15 drives through XM11
and PA. The cascode leaves XM11 about 0.5 V of drain at a VCM of 1.5 V, so
XM11 leaves saturation when a step asks several times its quiescent
current, and the longer XM9 slowed the CMFB's correction. A cascode of four
times the width gave 0.247 %, no cascode 0.171 %, XM9 at 1 um with the
cascode 0.092 % and neither change 0.048 %.

Fix: XM11 and XM12 are plain half copies of the diode at L = 2 um, and XM9
and XM10 stay at L = 1 um.

48. Idle offset bits held by minimum switches
=============================================

Cause: an offset bit that the code leaves unused kept its bottom plate at
VCM through a 1 um and 2 um switch pair in series with its rppd, about
65 ns for bit 5 at ss, 3.0 V and -40 C. In p2 its top plate follows SUM, so
the dip of SUM pulled the idle plate along and it had not returned by the
end of the phase. The settling bench used code 63 at 20 pF, which has no
idle bit, and did not see it. A run at slow with 5 pF on code 16 gave
0.145 % (extracted core).

Fix: each idle hold is as wide as its bit's p1 return, and the settling
bench also steps half and a quarter of the row's sensor at their own codes.
The 5 pF step at slow is then 0.029 %.

49. Numerical noise in the second integrator's common-mode loop gain
====================================================================

Cause: at ss_bcs the p2 common-mode loop gain of integrator2_loop jumped by
up to 180 degrees between neighbouring points from 1 to 50 MHz and crossed
0 dB 39 times, so the bench printed 0 degrees. The circuit's own DC point
and common-mode gain were smooth. The 1 F injection capacitors reach about
1e10 S at 2 GHz, 22 decades above the 1 TOhm shunt on every node, and the
solve lost its accuracy there. Inductors of 1e10, 1e9 and 1e6 H in place of
1e12 H did not help.

Fix: the injection capacitors are 1 nF, which is enough because the loop
gain is read against the injected node's own voltage. A margin is printed
only where the gain crosses 0 dB once and the phase moves less than 10
degrees a point near the crossover, so a noisy result prints no figure.

50. The quantizer's first decisions depended on the NOR stacks' history
=======================================================================

Cause: at the crossing slow_high_supply (ss, -40 C, VDDA 3.6 V, VDDL
1.08 V) the quantizer bench decided its first +1 mV case as a 0, while the
same input later in the run gave a 1 (quantizer bench, schematic). The set
and reset NORs after the StrongARM each had a floating node between their
two stacked pmos. It starts at 0 V and rests near the pmos threshold
(1.24 V) once its side has fired, and it loads the StrongARM output through
the upper pmos.
Before the set side had fired once, its node was at 4 mV against 1.25 V on
the reset side, and the decision threshold moved past 1.2 mV there.

Fix: the input that stays on (RESET on the set side, VSS on the reset side)
is the upper pmos of each stack, so the node between the two holds VDDA and
both StrongARM outputs see the same load at every decision.

51. The first sensor table of the charge bench drove OUT1P past its swing
=========================================================================

Cause: the first table of ``benches/charge_sensor.sp`` held one bit for
several cycles with 15 pF on SENSE, and at the fast corner OUT1P fell to
VCM - 1.67 V, past the swing where ota1's gain falls to a tenth, so the
readings there measured the clipped OTA and not the charges.

Fix: the bit pattern of the table (codes 48 and 32) keeps OUT1P within
VCM +/- 1.0 V at every corner.

52. Model codes at the fast corner three codes below the transistors'
=====================================================================

Cause: with the charges of the charge bench, the noiseless model gave
1183, 1257 and 1330 at 5, 10 and 15 pF at the fast corner against 1186,
1258 and 1330 from the transistors (conversion bench of the clean CI run
before this change, extracted core), 21.6 fF at 5 pF against 20 fF. Two
attempts did not move the fast codes, though each closed part of the gap
at the other corners:

- ota1's offset taken from the operating p2 cycles of the charge bench
  (SUM - VCM + OUT1/A(OUT1)) instead of the reset state, where the CMFB is
  held: typical 16.0 fF, slow 17.6 fF, fast 21.6 fF (offline model runs
  on the logs of that CI run).
- a charge per cycle that follows OUT1 at the start of p2 (q_level, about
  48 fC/V at fast), fitted from the base pairs of the charge bench:
  typical 8.0 fF, slow 8.8 fF, fast 21.6 fF.

A charge bench with a 5 pF sensor on codes 16 and 0 at fast left 0 to
7 fC a cycle beyond the model, about half a code, and moving BIT from 20 ns
to 9 ns into p1 (where the quantizer moves it) changed that by under
0.1 fC. A conversion at fast with 5 pF on code 16 with OUT1P, OUT1N, SUM,
OUT2P and OUT2N written out, set cycle by cycle beside the model's own
states, showed OUT1 within 3 mV of the model over the first ten cycles
while OUT2 drifted 25 to 110 mV away. The second integrator stepped
6 mV plus 3 % of OUT1 more than (-2 CS2 OUT1 - y CFB2 VDDA)/CI2 a cycle.
integrator2 alone, driven from ideal OUT1 levels (a one-off deck at fast),
stepped within 1.3 mV of that, so the cause was ota1: at the end of p1,
where CS2 leaves OUT1, OUT1P has fallen about 3 mV from its p2 level by the
charge that the top-plate switches leave on SUM as they open, and ota1's
output common mode moves with OUT1P (0 to +15 mV over OUT1P from +0.15 to
-0.4 V), so half of OUT1P - OUT1N is not OUT1P - VCM. The model gave
integrator2 OUT1P - VCM.

Fix: the charge bench reads OUT1P and OUT1N at the end of each p1, and
the model gives integrator2 the straight line through those readings,
sample_offset + (1 + sample_gain) OUT1 (-4.8 mV and 2.9 % at fast, model
bench). A debug model with these values gave 1185, 1258 and 1331 at fast,
within one code of the transistors.

53. Conversion transients stopped where a phase begins
======================================================

Cause: in the review's CI run the 15 pF transient at typical (code 48)
stopped with a time step too small at 13.26 us under the trapezoidal rule,
and the same deck stops at the same instant (13.26409 us) every time it is
run here, so the stop is not a matter of load. It falls 14 ns after the
falling clock edge, where the late tap of the phase generator's clock delay
(40 kOhm rppd into 0.46 pF, an 18 ns time constant) brings its inverter pair
through threshold and p2 is about to begin: in the last accepted points
late_b rose from 0.27 to 0.47 V in 0.5 ns and clk_late had begun to fall,
and the step then fell to 1.25e-20 s within 20 ps. No node rang in the
last 30 accepted points, and ngspice recorded no node for the stop.

Every faster setting stopped at the same place in the cycle, where the
late tap starts p1 or p2: Gear with a relative tolerance of 3e-4 at
5.26409 us (typical, 15 pF), and Gear with 1e-3 at the slow corner at
1.01923, 25.519 and 27.519 us (5, 15 and 10 pF), 19 ns after a rising clock
edge, where the late tap switches at slow. ngspice named VCM for two of
these, a node on 100 nF that cannot move by the 1.6 mV that its test
allows unless the matrix has lost its precision at the collapsed step, so
the node is taken as a consequence. An iteration limit of 100 in place of
10 gave the same iteration count and the same stop, so the step was cut by
the truncation-error test, not by a Newton solution that ran out of
iterations. Changes that only moved the stops (each checked on the
transients that had stopped, or on all nine at Gear 1e-3 with the folded
fingers of failure 54):

- a copy of the kit's MIM model without its 55 mOhm series resistance
  (the same iteration count and the same stop)
- 2 fF of estimated wire load on the tap inverters' outputs (two stops at
  slow moved by a few nanoseconds, two new ones at typical)
- absolute tolerances of 1e-10 A and 10 uV, or rshunt of 1e15 (stops at
  0.76 and 0.52 us)
- the late tap split into two sections of half the time constant, each
  into its own inverter (stops at 5.516 us at typical and 1.022 us at slow,
  15 to 22 ns after the clock edge, where the later tap then switched)

Which device's state makes the step collapse was not found. The stops
belong to the numerical path, not to the circuit: the phase generator
alone with the same clock ran 34 us under Gear at 3e-4 without one.

Fix: the conversion deck runs Gear at the channel's relative tolerance of
1e-4, as every other channel deck does; no stop has been seen under it.
The conversion bench no longer runs a stopped transient again, so a stop
fails the bench, and the nine transients of each run show whether the
setting holds (conversion bench of the final CI run of this change).

54. Conversion transient CPU time
=================================

Cause: a conversion transient took 40 CPU-minutes at typical with the
trapezoidal rule and 49 with Gear (review figures, eight runs side by
side). On the first 6 us of the 15 pF conversion at typical (1.1 us of
start-up and ten cycles), ``rusage`` gave 17623 accepted and 6011 rejected
time points, 79419 Newton iterations and 87 % of the time in device
evaluation. About 1300 of the 1450 steps of a cycle fall within 25 ns of a
clock edge, in bursts of 150 to 250 steps of 3 to 20 ps at each switching
of p1, p1d, p2, p2d and LATCH. The phase generator alone, with the same
clock and loads, took 58834 iterations over the same 6 us at a tolerance of
3e-4, so its edges set the steps and the rest of the channel only adds
cost to each step.

Levers tried on the same 6 us (CPU seconds of one run with 8 to 14 runs
side by side on the 8 cores; Newton iterations):

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU s
     - Iterations
     - Result
   * - trapezoidal, reltol 1e-4 (the landed deck)
     - 387
     - 79419
     - stops at 13.26 us at typical, 15 pF
   * - trapezoidal, iteration limit 100
     - 377
     - 79419
     - no change
   * - Gear, reltol 1e-4
     - 432 to 492
     - 103011
     - 30 % more than trapezoidal
   * - Gear, trtol 7 on the deck's option line, by the option command, or
       by ``set xtrtol=7``
     - 395 to 433
     - 103011
     - no change: the truncation tolerance stays at 1 in this deck
   * - Gear, reltol 1e-4, fingers folded
     - 304
     - 103352
     - 1.5 times faster
   * - Gear, reltol 3e-4, fingers folded
     - 192
     - 70734
     - stops (failure 53)
   * - Gear, reltol 1e-3
     - 227
     - 55316
     - half the steps
   * - Gear, reltol 1e-3, fingers folded
     - 143
     - 55670
     - 2.7 times faster than the landed deck, stops (failure 53)
   * - the same without the step guide
     - 157
     - 56181
     - no change
   * - 2 fF on every internal net of the phase generator (phase
       generator alone, reltol 3e-4)
     - 111
     - 58077
     - against 58834 without: edges not slowed enough to matter

Over whole conversions at typical and fast, Gear at 1e-3 with folded
fingers gave exactly the landed codes (1113, 1117, 1123 and 1186, 1258,
1330) at 15.6 to 15.9 CPU-minutes a transient with about 14 other runs on
the 8 cores, but every slow transient stopped (failure 53).

Fix: Magic's fingers are folded for the nominal runs of the conversion
bench (its transients and its block benches) by
``jonquil.spice.fold_fingers``: the transistors of one subcircuit that
share their four nets and every parameter become one instance with m equal
to their count, which the kit passes to the PSP multiplier (248 extracted
transistors become 91). This is exact at the nominal corner (one device
with m=3 against three in a test deck: the same drain current to ten
digits). The offset samples, which draw mismatch for each instance
(failure 34), keep Magic's netlist. With Gear at 1e-4 the transient stays
above its 20 CPU-minute budget (``signoff/pending``), because the
tolerance that would halve its steps stops it.

55. Held-p2 settling reference did not shorten the bench
========================================================

Cause: the settling bench reads each step against a reference transient in
which every phase is four times longer, which was taken to cost four times
the run that it checks. A reference that is the sample-rate run with each
of the four measured p2 held 250 ns longer was built (clock written as a
PWL copy of the bench's pulse, steps read from 10 ns before each p2 to a
quarter period after its own p2). At slow it read 0.0647, 0.0400 and
0.0269 % at 20, 10 and 5 pF against 0.0624, 0.0356 and 0.0243 % from the
landed bench, and the sample-rate steps were equal to six digits. It took
31.0 CPU-minutes at slow against 34.4 for the landed bench: each transient
takes about 800 steps in the 25 ns after every clock edge, and the long
reference has the same edges as the run it checks, so it cost 1.0 to 1.1
times that run, not four times. At the 4 MHz point the two references
differ (1.28 % against 3.06 % at slow), because the landed one also holds
each p1 four times longer and so counts what the 115 ns p1 leaves
unsettled (about 2 % of a step at the third step).

Fix: not taken. The landed bench stays, and the saving must come from
fewer simulated edges: the 3.5 periods before the first measured p2 are
simulated twice, and the error could be read in one transient, between
OUT1P at the nominal end of each p2 and at the end of the same p2 held
longer.

56. The planted reference fault stopped the model bench instead of failing INL
=============================================================================

Cause: the held fit of the model (R34) demanded that the charge bench's
OUT1 reach plus and minus 0.75 V. With the planted fault
short_reference_array, Cref drawn with 16 units, the bench's steps are
smaller and OUT1 stayed inside that span, so the model bench exited with
an error at every corner. A bench that stops gives no figure, and the
fault check counts that as no catch (final CI run of this change, 485 s
for the two faults).

Fix: the fit needs OUT1 on both sides of VCM over a span of 0.6 V, and
the model bench prints the span it used (about plus and minus 0.9 V on the
design, -0.23 to +1.31 V with the fault at typical). A first fix that asked
for 0.3 V on each side still stopped the fault's model bench, whose OUT1
reached only -0.23 V below VCM. The design's fitted terms are unchanged by
either (sample_gain 0.01978 at typical from the final CI run's log).

57. The planted reference fault still stopped the model bench at slow
=====================================================================

Cause: after failure 56 the held fit also demanded OUT1 steps of at least
0.2 V each way. With the reference array drawn with 16 units the charge
bench's steps at the slow corner are -0.195 V and +0.347 V (0.29 to 0.31 V
on the design), so the model bench exited there and the fault check of the
CI run on the fix of failure 56 counted no catch (81 minutes, CI failed).
The fault's model bench at typical and fast had run and failed INL.

Fix: the fit asks for steps of 0.15 V each way, so that no single reading
sets the step's slope, and for standard errors of at most 0.005 on both
slopes of its plane, with the readings' spread about the plane taken as at
least 1 mV. The design's slopes are set to 0.0010 to 0.0015 and the fault's
to 0.0011 to 0.0025 at the three corners (charge logs of the CI run and of
the fault runs). With the fix, the fault's model bench at slow (patched copy,
``signoff sim``, outside CI) printed inl_ff = 26.0 fF against 10, and at
fast 749 fF before the fix; typical gave 392 fF after failure 56.

58. Settling read in one transient
==================================

Cause: the settling bench ran each sensor twice, once at the sample rate
and once with every phase four times longer, about 34 CPU-minutes at slow
for the three sensors (failure 55), and its 2 MHz run set the CI run's
critical path (57 minutes of wall time on the loaded machine).

Fix: one transient for each sensor, with each of the four measured p2 held
250 ns longer. Up to the moment where the clock would have risen the run
is the sample-rate run, so OUT1P at that moment is the step at the end of
a p2 at the sample rate, and OUT1P at the end of the held p2 is the settled
value: the architecture's "the value that the same phase reaches when it
is held long". Both readings are inside p2, so the charge that the switches
leave as they open is in neither. The slow corner's run took 15.5 minutes
for the three sensors at 2 MHz and 4.3 for the 4 MHz point (settling bench,
``signoff sim`` at slow, two runs side by side with four others), against
about 34 and 9 for the landed bench. Side by side at slow, landed bench /
two-run held-p2 reference (failure 55) / one run:

========  =========  =========  =========
sensor    landed     held p2    one run
========  =========  =========  =========
20 pF     0.0624 %   0.0647 %   0.0764 %
10 pF     0.0356 %   0.0400 %   0.0475 %
5 pF      0.0243 %   0.0269 %   0.0329 %
========  =========  =========  =========

At typical the one run reads 0.0143, 0.0079 and 0.0068 % (landed 0.0145,
0.0026 and 0.0023 %). The one run reads more: the hold phase's readings of
the landed bench give the p2 the phase generator's delay after the clock
edge, a few ns more, and they leave out what OUT1P still moves in the last
ns of p2 that the held p2 then takes back (at slow, step 2 at 20 pF stood
0.26 mV above its settled value at the edge and 0.21 mV above it a quarter
period into hold). At the 4 MHz stretch point the readings are not the
same thing: the landed bench counted what OUT1P did in the 62 ns of hold
after each p2 and in the p1 before it (3.06 % at slow, 0.49 % at
typical), the one run reads the end of p2 alone (0.50 % at slow, 1.22 % at
typical).

59. A chopper at the input pair alone would have left most of ota1's flicker
============================================================================

Cause: the plan put ota1's low-frequency noise in its input pair, and a
chopper at the pair's gates and drains was the first choice. A .noise run
of the p2 copy of benches/integrator1_noise.sp with a summary at every
point (per device, 1 kHz, schematic) gave the pair XM1 and XM2 only 22 to
23 % of the noise power at SUM at all three corners; the loads XM3 and XM4
gave 29 to 30 %, the cross-coupled XM5 and XM6 17 to 19 %, the mirrors
XM13 and XM14 17 to 21 %, XM11, XM12, XM15 and XM16 9 to 10 % and the CMFB
sinks 2 %. A chopper at the pair would have left about 77 % of the power.

Fix: the chopper built next encloses the whole amplifier, an input chopper
between SUM, INP and the pair's gates and an output chopper between the
output devices' drains and OUT1P, OUT1N, so every offset and flicker source
of ota1 changes sign with CHOP (failure 63). It stays on the branch
chop-layout, and failures 60 to 62 were met there.

60. Chopper toggle put a charge into SUM whose sign followed the toggle's direction
===================================================================================

Cause: CHOP and CHOPB first came from the phase driver, whose complement
passes one inverter more, so CHOPB lagged CHOP by 0.2 ns and the n and p
halves of each switch opened at different moments. Across each toggle
OUT1P moved by -0.74 and +1.68 mV in turn beyond the -0.66 mV of a p1
start without the chopper, up to 68 fC on CI1 (settling bench, 20 pF,
2 MHz, typical, schematic). A lone integrator1 with a 0.2 ns lag gave
-0.20 and +0.35 mV, and with equal edges +0.06 mV both ways.

Fix: a chopper driver of its own, in which an always-on pass gate stands
for the extra inverter of the complement path, with its complement
predriver pmos at 3.5 um (4.5 um overshot to 0.048 ns). Both edges cross
within 0.024 ns, and the extra move is -0.24 and +0.57 mV, about 16 fC a
cycle that follows the state and 7 fC that does not. The model takes the
first as q_chop from the charge bench, and the second sits in the constant
charges (phase_generator bench and settling bench, typical, schematic).

61. The output capacitor's strap shorted to SUM once the rows grew
==================================================================

Cause: the output and CMFB capacitors hung from the top of the transistor
rows. The chopper's nets added tracks to both channels, the rows rose by
11.7 um, and the upper half of XCCP's TopMetal1 strap to the ZP spine came
to overlap the TopMetal1 exit of SUM, which crosses ZP's spine at the
fifth row of the array. Extraction found ZP and SUM as one net.

Fix: the capacitor column stands on a fixed base at 58 um, which keeps
ZP's straps where they were, and ``signoff extract`` then matched.

62. The charge bench stopped at typical once the chopper was in
===============================================================

Cause: benches/charge.sp and charge_sensor.sp still ran the trapezoidal
rule. With the chopper and its driver in the phase generator, the charge
transient at typical stopped at 10.77 us with a time step of 6e-21 s
(ngspice named VCM), in the model bench and the conversion bench alike;
slow and fast ran through.

Fix: on the branch both decks run Gear, as the conversion deck does
(failure 53). Without the chopper they keep the trapezoidal rule, under
which no stop has been seen at any corner.

63. The chopper around ota1 cost settling margin and conversion time
====================================================================

Cause: with the whole of ota1 chopped (failure 59), drawn and extracted on
the branch chop-layout, the model's noise sources fell from 0.21 to 0.041
to 0.042 fF together at every corner and the noise row to 0.256 fF at
typical, 0.098 fF at slow and 0.097 fF at fast (model bench, ``signoff
sim`` at each corner on the extracted core). INL stayed at 3.9 to 5.0 fF,
the offset row at -2.74 to +2.57 mV (30 samples), the shield at 0.90 mV at
fast and the drawn core's sign-off passed with a phase margin of 58.0
degrees at worst. But the output switches in series with the output
stage raised the slow corner's settling from 0.076 to 0.092 % against the
row's 0.1 %, and a 64-cycle conversion transient ran past 33.5 CPU-minutes
at slow and fast without finishing (its runs were stopped to free the
cores for the CI run), against 25 to 28 before. The typical figure also
stays over 0.25 fF for a reason the chopper cannot touch: with the noise
scaled by 0.25, 0.5, 1 and 2 the same model reads 0.10, 0.22, 0.28 and
0.26 fF at typical, because once any noise moves the modulator's decisions
the pooled spread follows the spread of the code's quantization residue
(0.30 to 0.37 fF at typical, 10 pF on code 32).

Fix: not taken in this change. The chopper stays on its branch, to land
with wider or fewer output switches for the settling margin and with the
conversion time it costs measured in a whole CI run.
