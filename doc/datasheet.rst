==================================================
jonquil-touch capacitance-to-digital converter IP
==================================================

1. Description
==============

jonquil-touch converts the capacitance of one single-electrode touch or
proximity sensor of 0 to 20 pF into a 16-bit code at a 2 MHz sample clock.
It is a second-order, 1-bit, incremental CIFB switched-capacitor modulator
on IHP SG13G2 in which the off-chip sensor is the sampling capacitor of the
first integrator. In phase 1 the sensor is charged to VDDA, and in phase 2
it is dumped into the virtual ground of the first integrator at VCM. A 6-bit
binary offset capacitor array, whose bottom plates move from VCM to VSS,
removes the baseline charge in the same phase, and the 1-bit reference
capacitor Cref closes the loop. A shield driver follows the sensor's levels
on the guard of the sensor trace from a pin of its own, VSHIELD. The
conversion controller resets both integrators, counts 64 or 256 cycles and
decimates the bit stream with a cascade of two accumulators.

The signal path is shown below. Switches are named by the phase in which
they close.

.. code-block:: text

     off-chip            integrator1                         integrator2          quantizer
     Cs --1k-- SENSE --p1-- VDDA
                     --p2--+
     dac_array             |        +----- CI1 -----+
      Coff, Cref top p2 ---+- SUM --+--(-)          |
      bottoms via rppd              OTA1 + CMFB1    +- OUT1P -+          +- OUT2P -+
                             VCM ---(+)             +- OUT1N -+-- CS2 ---+  OTA2   +-- StrongARM -- SR -- BIT
                                                                         +- OUT2N -+                  |
                                                             CFB2 <-- BIT               controller <-- BIT_LV
     guard -- SHIELD --p1-- VDDA, --p2-- VSHIELD   (shield)                                  |
     CLK -- phase_generator -- P1, P1D, P2, P2D, LATCH, RESET                                +-- CODE[15:0], VALID

The first integrator is drawn (0.146 mm2, 460.3 um by 316.4 um, from the
layout build of the final CI run). Every
other block is a schematic with estimated wire loads and cap_cmim
bottom-plate parasitics. The controller is mapped to sg13g2_stdcell.

.. image:: integrator1_layout.png
   :width: 60 %

2. Pins
=======

The pins of the IP are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Pin
     - Direction
     - Width
     - Function
   * - VDDA
     - supply
     - 1
     - analog supply, 3.0 to 3.6 V
   * - VDDL
     - supply
     - 1
     - logic supply, 1.08 to 1.32 V
   * - VSS
     - supply
     - 1
     - ground
   * - VCM
     - in
     - 1
     - VDDA/2 from the system, through at most 5 Ohm with 100 nF to VSS;
       carries no DC load
   * - VSHIELD
     - in
     - 1
     - VDDA/2 from the system, from a source of its own that takes the
       guard's current (99 uA at 30 pF, 3.3 V, 2 MHz). The shield figures
       of section 5 are taken with VSHIELD equal to VCM and fed through
       1 Ohm with 100 nF to VSS. VSHIELD's difference from VCM, and its
       source resistance times the guard's current, add to the shield
       figure.
   * - SENSE
     - inout
     - 1
     - sensor electrode, 0 to 20 pF to ground behind about 1 kOhm
   * - SHIELD
     - out
     - 1
     - guard of the sensor trace, up to 30 pF
   * - clk
     - in
     - 1
     - sample clock, 2 MHz, 1.2 V
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - start
     - in
     - 1
     - starts a conversion when idle
   * - osr_256
     - in
     - 1
     - 0 selects 64 cycles, 1 selects 256
   * - offset_code
     - in
     - 6
     - offset capacitor code
   * - code
     - out
     - 16
     - conversion result
   * - valid
     - out
     - 1
     - high for one cycle when code is new
   * - busy
     - out
     - 1
     - high from an accepted start until valid

3. Operating conditions
=======================

Every figure of section 5 is taken at the three corners of the next table.
The guard is loaded with 30 pF in every bench that drives it.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - Process
     - VDDA
     - VDDL
     - Temperature
     - Resistors, capacitors, bipolars
   * - typical
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - bcs

4. Transfer
===========

A conversion of N cycles gives

.. code-block:: text

   CODE = N(N+3)/4 + D N(N-1)/4        D = (Cs - Coff) / Cref

so the sensor is

.. code-block:: text

   Cs = Coff + Cref (4 CODE - N(N+3)) / (N(N-1))

where Coff is the offset capacitance of offset_code (0.310 pF a unit at
typical, 19.55 pF at code 63) and Cref is 8.07 pF at typical. D runs from
-1 to 1, so the code spans N(N+3)/4 plus or minus N(N-1)/4 (for example
1072 plus or minus 1008 at N = 64). The slope is (N-1)/(N+3) of the code's
full scale N(N+3)/2, 0.940 at N = 64 and 0.985 at N = 256, so a code must
not be scaled by its maximum. One code step is Cref 4/(N(N-1)), 8.0 fF at
N = 64 and 0.49 fF at N = 256. Because the first bit of a conversion is
always 0, an input past full scale gives N(N+3)/2 - (N+1) at most (2079 at
N = 64). The code holds the constant charges of the switches and ota1's
offset, about 280 fF of sensor at typical (charge bench inside the model
bench of the final CI run, extracted core), which a one-point calibration
at the baseline removes.

The model's code against the sensor at offset code 32 is shown below, at
both ratios. It comes from the model at typical with the parameters of the
model bench's own block benches (``make plots``).

.. image:: transfer.png
   :width: 70 %

5. Electrical characteristics
=============================

The rows of the specification are listed in the next table. A figure comes
from the transistors with the first integrator's extracted layout
(extracted), from the schematic alone (schematic), or from the real-number
model with parameters from block benches of the extracted core at the same
corner (model). Noise is an estimate: ngspice has no periodic noise
analysis, so the model adds seeded noise sized from .noise of kT/C and
ota1's noise (``benches/integrator1_noise.sp``). Every figure comes from
the sign-off run of ``signoff/channel.toml`` in the final CI run of this
change (``.ci/run`` on a clean clone, run folder ``build/signoff/channel``),
except where the Run column names another. A model figure stands on the
row model_agreement at the same corner; at a corner where that row is
missed the figure is marked "model not validated at this corner".

.. list-table::
   :header-rows: 1
   :widths: 16 12 11 11 11 13 13 13

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Bench
     - Source
     - Run
   * - settling
     - at most 0.1 %
     - 0.014 %
     - 0.076 %
     - 0.016 %
     - settling
     - extracted
     - CI
   * - settling_4mhz (stretch)
     - at most 0.1 %
     - 1.22 %
     - 0.50 %
     - 0.28 %
     - settling
     - extracted
     - CI
   * - phase_margin
     - at least 50 deg
     - 64.8 deg
     - 67.3 deg
     - 61.1 deg
     - integrator1_loop
     - extracted
     - CI
   * - cm_phase_margin
     - at least 45 deg
     - 94.3 deg
     - 94.1 deg
     - 95.0 deg
     - integrator1_loop
     - extracted
     - CI
   * - offset, mean and 3 sigma of 30 samples
     - +/- 4 mV
     - -2.30 to 2.82 mV
     -
     -
     - offset
     - extracted
     - CI
   * - phase_margin2
     - at least 45 deg
     - 77.2 deg
     - 77.2 deg
     - 77.0 deg
     - integrator2_loop
     - schematic
     - CI
   * - cm_phase_margin2
     - at least 45 deg
     - 80.2 deg
     - 80.1 deg
     - 80.4 deg
     - integrator2_loop
     - schematic
     - CI
   * - startup
     - at most 10 us
     - 0.116 us
     - 0.049 us
     - 0.172 us
     - startup
     - extracted
     - CI
   * - function_typical
     - at most 60 fF
     - 15.4 fF
     -
     -
     - conversion
     - extracted
     - CI
   * - conversion
     - at most 60 fF
     - 15.4 fF
     - 34.8 fF
     - 28.6 fF
     - conversion
     - extracted
     - CI
   * - model_agreement
     - at most 20 fF
     - 8.0 fF
     - 8.8 fF
     - 14.4 fF
     - conversion
     - model and extracted
     - CI
   * - shield
     - at most 5 mV
     - 0.58 mV
     - 0.77 mV
     - 0.80 mV
     - shield
     - extracted
     - CI
   * - supply_current
     - at most 2.0 mA
     - 1.19 mA
     -
     -
     - supply
     - extracted
     - CI
   * - noise
     - at most 0.5 fF
     - 0.407 fF
     - 0.328 fF
     - 0.328 fF
     - model
     - model
     - CI
   * - noise_stretch (stretch)
     - at most 0.25 fF
     - 0.407 fF
     - 0.328 fF
     - 0.328 fF
     - model
     - model
     - CI
   * - inl
     - at most 10 fF
     - 4.15 fF
     - 3.61 fF
     - 5.01 fF
     - model
     - model
     - CI
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     - logic
     - RTL and model
     - CI
   * - logic_reset
     - 0 unknown outputs
     - 0
     -
     -
     - logic
     - RTL
     - CI
   * - flow_violations
     - 0
     - 0
     -
     -
     - flow
     - routed controller
     - CI
   * - flow_setup
     - at least 0 ns
     -
     - 194.06 ns
     - 197.39 ns
     - flow
     - routed controller
     - CI
   * - flow_hold
     - at least 0 ns
     -
     - 0.547 ns
     - 0.188 ns
     - flow
     - routed controller
     - CI

The conversion error is taken after a one-point offset removal at 10 pF and
adds the sensor-equivalent of ota1's 3-sigma offset at that corner (2.46 to
2.69 mV over 30 fixed-seed samples inside the conversion bench, each the
larger of the offsets in reset and in hold). The codes
at 5, 10 and 15 pF with offset codes 16, 32 and 48 are listed in the next
table, with the model's codes on the same inputs.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Sensor
     - Transistors
     - Model
     - Loop equations, ideal
   * - typical
     - 5 / 10 / 15 pF
     - 1113 / 1117 / 1123
     - 1112 / 1118 / 1122
     - 1076 / 1080 / 1086
   * - slow
     - 5 / 10 / 15 pF
     - 1054 / 1003 / 951
     - 1055 / 1003 / 950
     - 1021 / 968 / 916
   * - fast
     - 5 / 10 / 15 pF
     - 1186 / 1258 / 1330
     - 1184 / 1256 / 1329
     - 1145 / 1219 / 1292

The INL over 41 sensors from 5 pF below to 5 pF above each of three
baselines, 5, 10 and 15 pF, at OSR 256 is shown below (model, typical, ``make plots`` on this change).
Each baseline runs on the corner's centring code, the offset code whose
capacitance is nearest the baseline, and the row takes the worst of the
three. The INL is set by charge that CI1 loses or gains in proportion to
OUT1: the leak of ota1's finite gain, about 51.6 dB at VCM and falling to a
tenth of that about 1.4 V from VCM (gains bench inside the model bench,
extracted core), which takes charge back from the whole top plate of the
offset array on SUM, and a further 1.9 fC a cycle per volt of OUT1 at the
start of p2 (q_level, charge bench inside the model bench, extracted core;
both at typical in the final CI run). Both grow with the excursion of OUT1,
so a sensor far from its offset code overloads the loop: at fast, 15 pF on
code 48 sits 1.5 pF from the centre and its sweep reaches 30.1 fF (model
bench of the final CI run at fast), which is why the offset code is chosen
to centre the sensor.

.. image:: inl.png
   :width: 70 %

The spread of 200 seeded conversions around a 10 pF sensor at offset code
32 and OSR 256 is shown below about its median (model, typical, ``make
plots`` on this change). The code
step there is 0.49 fF, so the histogram holds a few codes. The spread at
one sensor depends on where that sensor falls within its code, so the
conversions are 25 at each of eight sensors an eighth of a code apart, and
the figure pools each sensor's variance about its own mean. The model
draws the kT/C noise of the sampling phase, taken as the charge of the whole
DAC top plate beside the sensor's, and the integrating phase's noise above
1 MHz fresh every cycle. Below 1 MHz ota1's input noise at SUM is a sum of
first-order processes, two a decade, and a white part, updated every cycle
and fitted to the density that .noise gives in the p2 copy of the first
integrator with the CMFB acting (the reset copy, where VREF's noise reaches
SUM differentially, serves only the state just after reset). These come
from .noise of the extracted core (``benches/integrator1_noise.sp``, run
inside the model bench). The estimate leaves out the quantizer, the second
integrator and the bias block's noise, and the noise of VDDA and VCM, which
the system supplies.

The noise of each source alone is given in the next table (model bench of
the final CI run, OSR 256, 10 pF on code 32). Each source alone is run 64
times larger and its figure divided back, because at its own size it sits
below the 0.49 fF code step. The quantization spread is printed apart and
is not part of the row.

.. list-table::
   :header-rows: 1

   * - Source
     - Typical
     - Slow
     - Fast
   * - kT/C of the sampling phase
     - 0.0172 fF
     - 0.0168 fF
     - 0.0169 fF
   * - integrating phase above 1 MHz
     - 0.0362 fF
     - 0.0359 fF
     - 0.0360 fF
   * - ota1, white part
     - 0.0387 fF
     - 0.0378 fF
     - 0.0354 fF
   * - ota1, below the conversion rate
     - 0.2051 fF
     - 0.2042 fF
     - 0.1992 fF
   * - every source together, run 64 times larger
     - 0.2153 fF
     - 0.2153 fF
     - 0.2079 fF
   * - every source together (row noise)
     - 0.4074 fF
     - 0.3283 fF
     - 0.3275 fF
   * - quantization spread, apart
     - 0.2711 fF
     - 0.2980 fF
     - 0.2684 fF

ota1's noise below the conversion rate, which the decimator does not
average, sets the sources' sum. The row's figure is about twice that sum,
because the noise moves the modulator's decisions and the code then
spreads over its quantization residue as well. A chopper around ota1,
drawn on a branch and not part of this release, brought the sources to
0.042 fF together and the row to 0.256, 0.098 and 0.097 fF (model bench on
that branch's extracted core), and with a quarter of this noise the row
still reads 0.10 fF at typical, so below about 0.04 fF the row follows the
code's resolution at OSR 256 (``signoff/pending``).

.. image:: noise_histogram.png
   :width: 70 %

The first integrator at the slow corner with a 20 pF sensor at offset code
63 is shown below over the four full-scale steps that the settling row
reads (extracted core, settling bench run by ``make plots`` on this
change). Each measured p2 is held 250 ns longer, where the bench reads the
settled value. The bench takes the same steps at 10 pF on code 32 and 5 pF
on code 16, where some offset bits are idle, and the row's figure is the
worst of all of them. SUM returns to VCM within each p2 and OUT1P steps by
Cref VDDA/2 over CI1.

.. image:: settling_slow.png
   :width: 70 %

The code's sensitivity to ota1's offset and to the supply is given in the
next table: one 64-cycle conversion of 10 pF on code 32 at typical for each
case, extracted core (``make sensitivity``, run on the circuit of this
change). One code is 8.0 fF, and a single 64-cycle code carries about
plus or minus 2 codes of quantization residue, so each move is good to
about that.

.. list-table::
   :header-rows: 1

   * - Case
     - Code
     - Move
     - Expected
   * - as built
     - 1117
     -
     -
   * - 2 mV in series with ota1's non-inverting input
     - 1113
     - -4 codes, -32 fF
     - -46 fF
   * - VDDA 10 mV high, VCM held at 1.65 V
     - 1129
     - +12 codes, +96 fF
     - +85 fF
   * - VDDA 10 mV high, VCM at VDDA/2
     - 1117
     - 0
     - 0

The expected offset move is 2 mV times the sensor, the whole top plate of
the offset array and Cref over VDDA/2. The sensor is charged to VDDA and
dumped against VCM, so a VDDA that moves while VCM stays put moves the
code by about 9.6 fF a mV, and no chopper takes that out. VCM must
therefore be VDDA/2 of the same supply, as the benches drive it. Where it
is not, VDDA - VCM must hold within about 26 uV over one conversion of
128 us at OSR 256 to move the code by less than the 0.25 fF of the noise
stretch row.

6. Conversion timing
====================

A conversion starts on the rising clock edge at which start is high and the
controller is idle. offset_code and osr_256 are registered on that edge,
so later changes act on the next conversion. The timing in clock cycles is
listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Event
     - OSR 64
     - OSR 256
   * - integrator reset
     - 1 cycle
     - 1 cycle
   * - integrating cycles
     - 64
     - 256
   * - start to valid
     - 65 cycles, 32.5 us
     - 257 cycles, 128.5 us
   * - busy high
     - 65 cycles
     - 257 cycles
   * - period with start held high
     - 66 cycles, 33 us
     - 258 cycles, 129 us

start is ignored while busy is high. With start held high, a new
conversion begins on the edge after valid. rst_n clears every output
without a clock edge.

7. Controller
=============

The controller is synthesisable SystemVerilog (``rtl/controller.sv``). Its
registers are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Register
     - Width
     - Function
   * - state
     - 2
     - idle, integrator reset, convert
   * - remaining
     - 9
     - cycles left in the conversion, loaded with 64 or 256 at start
   * - first_sum
     - 9
     - first accumulator, the count of ones
   * - second_sum
     - 16
     - second accumulator
   * - dac_code
     - 6
     - offset code registered at start, to the DAC level shifters
   * - code
     - 16
     - second accumulator plus first at the last cycle
   * - integrator_reset, valid, busy
     - 1 each
     - outputs

Through the kit's stock OpenROAD flow at a 4 MHz clock, which covers the
2 MHz product clock and the stretch rate, the controller has 693 cells
(fill cells excluded) in 10210 um2 of cells on a core of 25833 um2 (die
39299 um2), routed with no DRC, antenna or unrouted-net violation (flow
bench, ``flow/flow.py``, in the sign-off run of the final CI run).

8. Known limitations
====================

The following are open. All but the note on ota1's gain, which no row
judges on its own, are listed in ``signoff/pending``:

- The stretch rows are missed. Settling at 4 MHz with 10 pF reaches 1.22 %
  at the typical corner at the end of p2, because the 125 ns phase leaves
  ota1 too little time after slewing. Noise is 0.31 to 0.39 fF against the
  stretch 0.25 fF, set mostly by ota1's noise below the conversion rate,
  which the decimator does not average (section 5). A chopper around the
  whole of ota1, drawn on a branch, takes that term out but not yet the
  spread of the code's quantization residue (``signoff/pending``).
- ota1's open-loop gain is about 51 dB, against the plan's 70 dB. Its
  leak, with the charge that follows OUT1, sets the INL, which stays inside
  its row at the centring codes but not at an offset code that leaves the
  sensor far from centre (section 5).
- One 64-cycle conversion transient of the whole channel takes 30.7 to
  33.0 CPU-minutes in the final CI run, against a budget of 20. A
  tolerance that halves the steps stops the slow transients where a phase
  begins.
- The model's codes at fast are two codes (14.4 fF) from the transistors'
  at 5 and 15 pF, inside the row's 20 fF but over the design budget of
  10 fF.
- The quantizer's offset enters the model as zero. The quantizer bench
  resolves plus and minus 1 mV at every corner, and an offset there is
  divided by both integrators' gain before it reaches the input.
- The second integrator's settling error and constant charge enter the
  model as zero. No bench of the model measures them; integrator2 alone,
  driven from ideal OUT1 levels at fast in a one-off deck, stepped within
  1.3 mV of its ideal step.
