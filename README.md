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

Each figure below is a schematic simulation with estimated wire loads and
cap_cmim bottom-plate parasitics, from the sign-off run of
``signoff/channel.toml`` recorded in section 5. No figure comes from the model
or from an extracted layout yet. The corners are typical (tt, 3.3 V, 27 C),
slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 85 C, passives bcs).

| Row | Limit | Typical | Slow | Fast | Bench | Status |
|---|---|---|---|---|---|---|
| settling | at most 0.1 % | 0.091 % | 0.73 % | 0.064 % | settling | missed at slow, pending |
| settling_4mhz (stretch) | at most 0.1 % | no figure | no figure | no figure | settling | missed, see below |
| phase_margin | at least 50 deg | 57.4 deg | 57.4 deg | 56.4 deg | integrator1_loop | met |
| cm_phase_margin | at least 45 deg | 92.5 deg | 91.7 deg | 94.1 deg | integrator1_loop | met |
| offset (mean and 3 sigma, 30 samples) | +/- 4 mV | 3.66 mV | | | offset | met |
| phase_margin2 | at least 45 deg | 77.2 deg | 77.2 deg | 77.0 deg | integrator2_loop | met |
| cm_phase_margin2 | at least 45 deg | 80.2 deg | 80.1 deg | 80.4 deg | integrator2_loop | met |
| startup | at most 10 us | 0 us | 0.018 us | 0 us | startup | met |
| function_typical | at most 60 fF | 28.3 fF | | | conversion | met |
| conversion | at most 60 fF | 28.3 fF | 31.1 fF | 32.7 fF | conversion | met |
| shield | at most 5 mV | 0.66 mV | 1.65 mV | 0.75 mV | shield | met |
| supply_current | at most 2.0 mA | 0.97 mA | | | supply | met |
| model_agreement, noise, noise_stretch, inl | | | | | model | not built |
| logic_bench, logic_reset | | | | | logic | not built |
| flow_violations, flow_setup, flow_hold | | | | | flow | not built |

A settling figure is the worst of four full-scale steps after a reset, with
a 20 pF sensor behind 1 kOhm at offset code 63, against the same steps held
ten times longer. The stretch case at 4 MHz and 10 pF gives no figure,
because the two runs take different bits once a step is left several
percent unsettled. In that case OUT1N also reaches VSS, so the summing-node
excursion holds only at 2 MHz, where SUM, OUT1P and OUT1N stay between
0.41 V and VDDA - 1.0 V at every corner.

The conversion codes at 5, 10 and 15 pF with offset codes 16, 32 and 48 are
1085, 1088 and 1094 at the typical corner, so the code rises with the
sensor. The conversion error includes 18 to 22 fF from the first OTA's
3-sigma offset (3.2 to 3.5 mV over 30 fixed-seed samples at each corner).
VCM stays within 1 uV of VDDA/2 at the switches over a conversion.

The rows noise, INL, model agreement, the controller's bench and reset test,
and its flow have no bench yet. They stand in ``signoff/pending`` with the
settling row, as do the drawn first-integrator core, the planted faults, the
corner crossings and the datasheet.

## 3. Tools

The sign-off command `signoff` is a tool this project needs: it runs the
benches of `signoff/channel.toml` at every corner and holds each figure to
its limit. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has every failure listed in `signoff/pending`.

The other tools are ngspice 45 with the IHP SG13G2 models (PDK_ROOT),
Icarus Verilog, which runs the controller inside the ngspice transient
through d_cosim, GNU make and Python 3 with pytest.

## 4. Commands

A typical-corner conversion of a 10 pF sensor with offset code 32, which
prints the code:

    make convert

The tests, then `signoff run` on every configuration in `signoff/`:

    make check

## 5. Continuous integration

``.ci/run`` installs pytest, checks that ngspice, Icarus Verilog and signoff
are present, and runs ``make check``. On this machine (8 cores) the whole run
on a clean clone with an empty HOME took 9 to 24 minutes of wall-clock time
and ended SIGNOFF OPEN, with every open item in ``signoff/pending``. The last
run took 23 minutes 10 seconds. Most of the time is the conversion bench,
whose nine 64-cycle transients of the whole channel with the controller
(three sensors at three corners) take 7.1 to 8.0 minutes each on one core.
A transient that meets a hard stretch of time steps takes longer: in the last
run the fast corner at 5 pF took 21 minutes, past the budget of 8. A machine
with 2 cores needs about three times as long.

## 6. Repository

The next table lists where each part of the design is kept.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and ``channel.spice``, which connects them |
| rtl | the conversion controller in SystemVerilog |
| benches | ngspice decks of every row, the conversion bench and its co-simulation wrapper |
| jonquil | the loop's difference equations and the measurement code of the conversion bench |
| tests | tests of the measurement code, with their inputs in ``tests/cases`` |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review table and the design failures |
