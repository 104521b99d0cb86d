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
