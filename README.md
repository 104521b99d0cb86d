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
ROWS

The rows noise, INL, model agreement, the controller's bench and reset test,
and its flow have no bench yet and stand in ``signoff/pending`` with the
settling row.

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
