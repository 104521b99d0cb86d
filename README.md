# jonquil-touch

jonquil-touch is a capacitance-to-digital converter IP on IHP SG13G2 for the
touch-key and proximity inputs of a general-purpose microcontroller. One
channel turns a single-electrode sensor of 0 to 20 pF into a 16-bit code at
a 2 MHz sample clock. The circuit is a second-order, 1-bit, incremental CIFB
switched-capacitor modulator in which the off-chip sensor itself is the
sampling capacitor of the first integrator. The sensor is charged to VDDA and
dumped into a virtual ground at VCM, and a 6-bit offset capacitor DAC charged
the other way removes the baseline charge. A shield driver follows the
sensor's phases on the guard of the sensor trace, and a conversion controller
resets the loop and decimates the bit stream with a sinc-squared filter.

## 1. Block diagram

The signal path is shown below. Switches are named by the phase in which
they close.

```
  off-chip            integrator1                         integrator2          quantizer
  Cs --1k-- SENSE --p1-- VDDA
                  --p2--+
  dac_array             |        +----- CI1 -----+
   Coff, Cref top p2 ---+- SUM --+--(-)          |
   bottoms via rppd              OTA1 + CMFB1    +- OUT1P -+          +- OUT2P -+
                          VCM ---(+)             +- OUT1N -+-- CS2 ---+  OTA2   +-- StrongARM -- SR -- BIT, BITB
                                                                      +- OUT2N -+                       |
                                                          CFB2 <-- BIT                     controller <-- BIT_LV
  guard -- SHIELD --p1-- VDDA, --p2-- VSHIELD   (shield)                                       |
  CLK -- phase_generator -- P1, P1D, P2, P2D, LATCH, RESET                                     +-- CODE[15:0], VALID
```

## 2. Results

The first integrator is drawn (``layout/integrator1.py``) and every channel
figure below simulates its extracted layout, with the other blocks as
schematics with estimated wire loads and cap_cmim bottom-plate parasitics.
The figures come from the sign-off run of ``signoff/channel.toml`` in the
final CI run of this change (``.ci/run`` on a clean clone, which runs
``make check``; run folder ``build/signoff/channel``). The datasheet
(``doc/datasheet.rst``) holds the same table with its curves.
The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives
wcs) and fast (ff, 3.6 V, 85 C, passives bcs).

The rows of the specification are listed in the next table.

| Row | Limit | Typical | Slow | Fast | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| settling | at most 0.1 % | 0.014 % | 0.076 % | 0.016 % | settling | extracted core | met |
| settling_4mhz (stretch) | at most 0.1 % | 1.22 % | 0.50 % | 0.28 % | settling | extracted core | missed, gates nothing |
| phase_margin | at least 50 deg | 64.8 deg | 67.3 deg | 61.1 deg | integrator1_loop | extracted core | met |
| cm_phase_margin | at least 45 deg | 94.3 deg | 94.1 deg | 95.0 deg | integrator1_loop | extracted core | met |
| offset (mean and 3 sigma, 30 samples) | +/- 4 mV | -2.30 to 2.82 mV | | | offset | extracted core | met |
| phase_margin2 | at least 45 deg | 77.2 deg | 77.2 deg | 77.0 deg | integrator2_loop | schematic | met |
| cm_phase_margin2 | at least 45 deg | 80.2 deg | 80.1 deg | 80.4 deg | integrator2_loop | schematic | met |
| startup | at most 10 us | 0.116 us | 0.049 us | 0.172 us | startup | extracted core | met |
| function_typical | at most 60 fF | 15.4 fF | | | conversion | extracted core | met |
| conversion | at most 60 fF | 15.4 fF | 34.8 fF | 28.6 fF | conversion | extracted core | met |
| shield | at most 5 mV | 0.58 mV | 0.77 mV | 0.80 mV | shield | extracted core | met |
| supply_current | at most 2.0 mA | 1.19 mA | | | supply | extracted core | met |
| model_agreement | at most 20 fF | 8.0 fF | 8.8 fF | 14.4 fF | conversion | model against extracted core | met |
| noise | at most 0.5 fF | 0.407 fF | 0.328 fF | 0.328 fF | model | model (.noise estimate) | met |
| noise_stretch (stretch) | at most 0.25 fF | 0.407 fF | 0.328 fF | 0.328 fF | model | model (.noise estimate) | missed, gates nothing |
| inl | at most 10 fF | 4.15 fF | 3.61 fF | 5.01 fF | model | model | met |
| logic_bench | 0 failures | 0 | | | logic | RTL and model | met |
| logic_reset | 0 unknown outputs | 0 | | | logic | RTL | met |
| flow_violations | 0 | 0 | | | flow | routed controller | met |
| flow_setup (slow, fast) | at least 0 ns | | 194.06 ns | 197.39 ns | flow | routed controller | met |
| flow_hold (slow, fast) | at least 0 ns | | 0.547 ns | 0.188 ns | flow | routed controller | met |

The drawn core has its own sign-off, ``signoff run signoff/integrator1.toml``
in the same CI run, which ended SIGNOFF PASS. Its layout is clean in the
kit's DRC deck, matches its schematic in LVS, and holds phase_margin on the
extracted core alone at the three corners (64.8, 67.3 and 61.1 degrees).
The core measures 460.3 um by 316.4 um, 0.146 mm2, and extraction adds about
3.0 pF of wiring capacitance. Its two planted faults (a capacitor strap that
stops short of its spine, and an output compensation capacitor left at half
its value) are caught by LVS and by the phase margin.

ota1 is compensated by 15 pF on OUT1P behind a 200 Ohm rppd, which puts a
zero near 53 MHz above the hold and reset crossover. Its load mirrors are
copies of their diodes at equal L, the CMFB reference is cascoded, and the
replica of the CMFB sinks is sized for their drain at VCM, so the offset
that the output stage adds in reset stays within -0.22 to +0.32 mV (DC,
schematic, over the three corners and six crossings, ``doc/failures.rst``,
failure 44). The offset bench reads the offset in reset and in hold with
the CMFB acting, and the row takes the larger of the two in each sample.
The output devices are drawn as halves in mirror order about the loads'
centroid.

A settling figure is the worst of four full-scale steps after a reset. One
transient holds each measured p2 250 ns longer, and each step is read on
OUT1P at the clock edge that would have ended its p2 at the sample rate and
again at the end of the held p2, which stands for the settled value. The row's sensor is 20 pF behind 1 kOhm at offset code 63, and the
bench repeats the steps at 10 pF on code 32 and 5 pF on code 16, where some
offset bits are idle. The 4 MHz stretch case runs 10 pF at code 32 alone.
SUM, OUT1P and OUT1N stay between 0.42 V and VDDA - 0.92 V over the measured
steps at the three corners, and the peak of OUT1 is 0.65 V from VCM.

The conversion codes at 5, 10 and 15 pF with offset codes 16, 32 and 48 are
1113, 1117 and 1123 at the typical corner, against 1076, 1080 and 1086 from
the loop's equations with that corner's capacitors. At the slow corner,
where the offset capacitors grow with the wcs cap_cmim density faster than
the sensor, both fall with the sensor (1054, 1003 and 951 against 1021, 968
and 916), so the sign of the loop holds at every corner. After the one-point
offset removal at 10 pF the codes land within 18 fF of the equations, and
the error of the row adds 14.2 to 17.2 fF from the first OTA's 3-sigma
offset (2.46 to 2.69 mV over 30 fixed-seed samples at each corner). VCM sits
behind the 5 Ohm that its pin allows and reaches each block on its own
strap; its mean error at the pin and at the switches of integrator1 and
dac_array is printed as vcm_error_mv (-0.006, -0.005 and -0.008 mV at typical, slow and
fast, conversion bench of the final CI run of this change). The code's
transfer is D = (4 CODE - N(N+3))/(N(N-1)), with D = (Cs - Coff)/Cref, so
its slope is (N-1)/(N+3) of full scale (0.940 at OSR 64 and 0.985 at OSR
256), not one.

The loop bench feeds ota1 19 uA, the highest current that the bias block
gives at any corner (11 uA slow, 14 uA typical), because the margin falls as
the current rises. ota1's open-loop gain is about 51 dB at VCM and 46.7 to
48.4 dB with OUT1P at VCM plus or minus 1.0 V (extracted core, three
corners), against the plan's 70 dB. By the loop's difference equations
(``benches/gain_inl.py``) that gain costs 3.9 to 4.1 fF of INL over plus or
minus 5 pF at OSR 256.

Each block's shortest bench was also run at the crossings of the
specification's ranges, outside CI, on the circuit and layout of this
change. Every row that a crossing reaches is met there (phase margin at
least 61 degrees, offset within plus or minus 3.3 mV, settling within
0.081 %). The results are in ``doc/crossings.rst``.

The real-number model (``model/modulator.sv``) runs the controller RTL
itself in Icarus. It takes its capacitors from the netlist at the corner's
density and its other terms from block benches of the same corner: the
charge per cycle of SENSE, each offset bit and Cref in both states, ota1's
offset in operation and the level that CS2 takes from ota1 at the end of
p1 over the OUT1 span that the INL sweeps reach (``benches/charge.sp``),
the charge that the pin adds with a sensor on it, as a line in the sensor
through 15 pF on codes 48 and 32 and 5 pF on codes 16 and 0
(``benches/charge_sensor.sp``), ota1's and ota2's gain against output level
(``benches/gains.sp``), and .noise of the first integrator with the CMFB
acting in p2 and in reset (``benches/integrator1_noise.sp``). The whole top
plate of dac_array sits on SUM in p2, idle bits included, and the model
applies SUM's error (offset, noise, OUT1/A) to all of it, so the charge
that follows OUT1 beyond that (q_level) falls to 1.9 to 4.4 fC/V. The model
bench then runs 41 noiseless conversions at OSR 256 from 5 pF below to
5 pF above each of 5, 10 and 15 pF for the INL, on the corner's centring
codes and again on 16, 32 and 48, and, for the noise, 25 seeded ones at
each of eight sensors an eighth of a code apart around 10 pF, once with
every source and once with each source alone. The conversion bench runs
the same block benches and the model on its three inputs (model_agreement
in the table above).

The controller's logic bench (``benches/logic.py``) runs ten known-answer
conversions from the loop's equations and the cases of a held start, a
second start while busy, OSR and offset-code changes during a conversion,
a reset in mid-conversion and an over-range sensor, and an Icarus reset
test counts unknown output bits. The flow bench (``flow/flow.py``) takes the
controller through the kit's stock OpenROAD flow at 4 MHz and times the
routed result at the slow and fast corners with a 5 % derate. The channel
has two planted faults of its own: a reference capacitor drawn with 16
units, which the INL row catches through the model, and a first
accumulator that the reset cycle does not clear, which the logic bench
catches.

``signoff/pending`` also holds the stretch rows, the model terms that no
bench measures and the CPU time of CI. A chopper around the whole of ota1
is drawn and extracted on the branch chop-layout and is not part of this
release: it takes ota1's noise and offset out of the code, but costs
settling margin at the slow corner and conversion time (``doc/failures.rst``,
failures 59 to 63).

## 3. Tools

The sign-off command `signoff` is a tool this project needs: it runs the
benches of each configuration in `signoff/` at every corner, checks the drawn
core's DRC, LVS and extraction, and holds each figure to its limit. Only a
run whose last line reads SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has every failure listed in `signoff/pending`.

The other tools are ngspice 45 with the IHP SG13G2 models (PDK_ROOT), Icarus
Verilog, which runs the controller inside the ngspice transient through
d_cosim, KLayout with the kit's PCells for the drawn core, Magic and netgen,
which signoff runs for extraction and LVS, OpenROAD-flow-scripts with
Yosys and OpenROAD for the controller's flow, GNU make and Python 3 with
pytest. ``make plots`` also needs matplotlib (``requirements-doc.txt``),
which CI does not install.

## 4. Commands

The commands are listed in the next table.

| Command | What it does |
|---|---|
| `make layout` | draws the first-integrator core into build/gds/integrator1.gds |
| `make convert` | one typical-corner conversion of a 10 pF sensor at offset code 32, which prints the code |
| `make check` | the tests, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | each block's shortest bench at the slow corner and the crossings, outside CI (`make -j4 crossings` runs them side by side) |
| `make sensitivity` | four 64-cycle conversions at typical, 10 pF on code 32: as built, with 2 mV in series with ota1's non-inverting input, and with VDDA 10 mV high with VCM held or at VDDA/2, outside CI |
| `make logic` | the controller's logic bench and reset test |
| `make flow` | the controller through the stock OpenROAD flow, with its violations and slack |
| `make plots` | the datasheet's curves from the model at typical and the settling bench at slow |
| `make doc/integrator1_layout.png` | the picture of the drawn core |

## 5. Continuous integration

``.ci/run`` installs pytest (and make, rsync and patch where they are
missing), checks that ngspice, Icarus Verilog, KLayout, Magic, netgen,
OpenROAD, Yosys and signoff are present and that PDK_ROOT and FLOW_HOME name
folders, and runs ``make check``. That runs the 124 tests, builds the
controller and the drawn core, and signs off the channel, then the drawn
core. The final run of ``.ci/run`` on a fresh clone of this change (commit
5005d70), with an empty HOME and the locked limits beside it, took 71
minutes 4 seconds on this machine (8 cores, measured with GNU time) and
540 CPU-minutes of user and system time. Both sign-offs ended SIGNOFF PASS:
the channel's 19 specification rows took 3758 s, its two planted faults
408 s (the reference array of 16 units gave an INL of 392, 26 and 749 fF at
typical, slow and fast), and the drawn core's sign-off about a minute and a
half. The run misses both CI's aim of 60 minutes and its aim of 300
CPU-minutes (``signoff/pending``, conversion_time). The CI run of commit
073db13, with the same decks and the same figures in every row, took 54
minutes 22 seconds and 415 CPU-minutes, with 22.9 to 25.1 CPU-minutes for
each conversion transient.

The conversion bench costs most of that time. Its nine 64-cycle transients
of the whole channel with the controller (three sensors at each of three
corners, three side by side at a corner) took 30.7 to 33.0 CPU-minutes
each in that run, about 287 CPU-minutes in all, against a budget of 20,
and none stopped or ran again. They run Gear at the channel's tolerance of
1e-4 with Magic's parallel fingers folded into one instance each, as do
the block benches of the conversion and model benches, which draw no
mismatch (exact at the nominal corner; the offset samples keep Magic's
netlist). The phase generator's clock edges set about 90 % of the time
steps, and a looser tolerance, which would halve them with the same codes,
stops the slow transients where the late clock tap starts a phase
(``doc/failures.rst``, failures 53 and 54). The settling bench reads each
step and its settled value in one transient with the measured p2 held
(failure 58), about 15 CPU-minutes for the three sensors at a corner in
the runs of that failure against 34 before. The model bench runs its block
benches three at a time, 14.5 to 15.2 CPU-minutes at a corner in that run,
and the planted INL fault runs it again at every corner.

Each bench's time limit is at least twice its longest wall time in that
run, read from the first and last files that each run folder wrote:
conversion 120 minutes against 59.0, settling 75 against 35.1, supply 55
against 24.6, model 60 against 15.9, shield 35 against 15.0, flow 20
against 7.3, and the default 30 minutes against under a minute for the
rest. That run was made with the earlier limits of 115, 70, 50 and 30
minutes for conversion, settling, supply and shield, which were raised
after it.

## 6. Repository

The next table lists where each part of the design is kept.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and ``channel.spice``, which connects them |
| layout | the KLayout script of the drawn first integrator and its picture script |
| rtl | the conversion controller in SystemVerilog |
| benches | ngspice decks of every row and of the model's block benches, the conversion, model and logic benches, the co-simulation wrapper, the crossings configuration and its table script |
| model | the real-number modulator, the converter that joins it to the controller, and the top that runs a list of conversions |
| flow | the controller's OpenROAD configuration, constraints and flow script |
| jonquil | the loop's difference equations, the measurement code, the model's parameter extraction and the ngspice runs of the command benches |
| tests | tests of the measurement, loop, model and logic-bench code, with their inputs in ``tests/cases`` and the planted faults in ``tests/faults`` |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | the datasheet with its curves and their script, the design review table, the design failures, the crossing results and the layout picture |
