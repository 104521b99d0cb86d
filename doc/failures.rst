=======================
jonquil-touch failures
=======================

Each design failure met while building the channel is kept here with its
cause and its fix, newest last.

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
===========================================================

Cause: the first phase generator took its gap and hold delays from a chain of
29 ``sg13g2_dlygate4sd3_1`` cells. Every clock edge rippled through about 230
thin-oxide devices over 12 ns, and the transient needed about 750 steps an
edge, so a 36 us conversion took more than 25 minutes.

Fix: one rppd and cap_cmim section a tap with a pair of inverters
(``clock_delay`` in ``cells/phase_generator.spice``). The gap is 8.2, 9.8
and 12.3 ns at the fast, typical and slow corners (phase_generator bench,
schematic).

4. Conversion transient stopped with a time step too small
===========================================================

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
