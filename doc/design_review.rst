==============================
jonquil-touch design review
==============================

1. Scope
========

The channel plan was reviewed by reading, before any circuit existed. Each
fault below was shown with a concrete failing case, worked by hand or with
small difference-equation calculations, and the plan was changed before
sizing started. Every run is named by its bench in
``signoff/channel.toml``.

2. Findings
===========

The findings, their fixes and the runs that cover them are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Summing node on the inverting input with CI1 returned from OUT1N is
       positive feedback, so the integrator and its reset latch to a rail.
     - SUM is the inverting input of OTA1 and CI1 returns from OUT1P. Charge
       into SUM lowers OUT1P, BIT = 1 follows net positive charge and steers
       Cref to VSS, so the count of ones rises with Cs.
     - integrator1_loop margins; conversion codes at 5, 10 and 15 pF, which
       must rise with Cs
   * - R2
     - serious
     - The 30 pF guard returns 49.5 pC a cycle into VCM. Through 50 Ohm VCM
       rises 5 mV, which costs 30 fF at 5 and 15 pF after the removal at
       10 pF.
     - The guard's p2 level has its own pin, VSHIELD. VCM carries no DC load
       and every bench drives it through at most 5 Ohm with 100 nF.
     - shield and conversion benches, which print VCM minus VDDA/2
   * - R3
     - serious
     - In hold the feedback factor is about 0.95 and in reset 1, with only
       about 6 pF on OUT1, so a loop with 50 degrees in p2 has 36 to 45
       degrees when CS2 samples OUT1.
     - The loop bench reports the lowest margin of p2 (0 and 20 pF), hold
       with CS2 connected, and reset.
     - integrator1_loop, rows phase_margin and cm_phase_margin
   * - R4
     - serious
     - At the slow corner with 20 pF on code 63 the sensor RC and the loop
       form coupled poles, and 4 mS of single-ended transconductance needs
       about 200 ns to settle linearly.
     - 7 mS single-ended at the slow corner from a weak-inversion pair and a
       mirror gain near 3. CI1 has dummies at VCM and no load on OUT1N, and
       CMFB1 is at least as fast as the differential loop.
     - row settling at every corner on the extracted core, the worst of
       four full-scale steps after reset (see R16); settling at the
       slow-hot crossing (``doc/crossings.rst``)
   * - R5
     - serious
     - At 3.0 V, 15 pF on code 32 with Cref to VSS, about 27 pC of on-chip
       charge reaches SUM at once and OUT1P is driven to about -0.7 V.
     - Coff and Cref are four-switch cells whose bottom plates move through
       series rppd at about the sensor's 20 ns.
     - settling prints the lowest SUM, OUT1P and OUT1N over p2 at every
       corner
   * - R6
     - serious
     - With switches on in p2, SUM and the CMFB sense nodes carry only
       capacitors, the DC matrix is singular and the simulator's fallback
       gives a false point. CMFB sense capacitors starting at 0 V take about
       30 cycles to settle.
     - Offset is taken in reset. AC benches take their DC point from the
       reset state through bench-only inductors. CMFB sense capacitors are
       precharged in reset, and ota1 starts from zero in the start-up bench.
     - rows offset, phase_margin and startup, the last with ota1 and its
       CMFB timed too
   * - R7
     - serious
     - The 60 fF budget does not close at 3.0 V. Offset costs 6.7 fF per mV
       and two-switch Coff cells drag switch-node junction charge through
       SUM.
     - Four-switch cells with top plates held at VCM and SUM. Budget at
       3.0 V with ota1 designed for 3 mV at 3 sigma.
     - row conversion at the slow corner
   * - R8
     - serious
     - A model that omits the constant charges of the transistors (SENSE
       junctions, Coff switch nodes, the systematic offset) misses the codes
       by about 100 fF.
     - The model takes the charge per cycle of SENSE, of each Coff bit and of
       Cref in both states, and the systematic offset, from a short
       transient at each corner.
     - the charge bench (``benches/charge.sp``) inside the model and
       conversion benches at every corner; row model_agreement, which
       compares the model's 64-cycle codes with the transistors' (conversion
       bench)
   * - R9
     - serious
     - The binding rows hold with the core extracted, but every row was
       judged on schematics.
     - Once drawn, integrator1's layout goes into ``signoff/channel.toml`` so
       every row simulates the extracted core, and a configuration of kind
       analog holds its DRC, LVS and one row.
     - reports of ``signoff/channel.toml`` and ``signoff/integrator1.toml``
       naming integrator1 as extracted
   * - R10
     - serious
     - With a1 = 0.25, c1 = 0.5 and a2 = 0.25 the first integrator peaks at
       about 1.1 V from VCM at 3.0 V, past the range where 70 dB of gain
       holds.
     - a1 = 0.2 (CI1 = 40 pF), c1 = 0.625, a2 = 0.25, peak about 0.87 V.
       The model clips at the measured swing.
     - settling prints the OUT1 peak; the gains bench (``benches/gains.sp``)
       gives the model ota1's gain from VCM - 1.4 V to VCM + 1.4 V and the
       swing where it falls to a tenth, where the model clips; row inl
       (model bench)
   * - R11
     - minor
     - With two delaying integrators the plain cascade of accumulators
       weights the bits unevenly, which moves codes by up to 19 fF between
       the points.
     - The code is the second accumulator plus the first, which weights bit
       k by N - k + 2. Expected codes use the same formula.
     - loop tests in ``tests/test_loop.py``, the conversion bench, and the
       logic bench's ten known-answer codes, which the model and the
       controller must give exactly (row logic_bench)
   * - R12
     - minor
     - The summing node was internal to integrator1 although dac_array
       connects to it, the quantizer had no reset, and a 1.2 V register in
       the bit path would add a cycle of loop delay.
     - SUM is a port of integrator1, the quantizer has RESET, and BIT and
       BITB go at 3.3 V straight to dac_array and integrator2.
     - conversion bench and the LVS of the drawn core with SUM labelled
      
   * - R13
     - minor
     - A 64-cycle transient of the whole channel takes 4 to 8 minutes, and
       three in series per corner reach the run limit.
     - The conversion bench runs its three transients side by side.
     - CI time recorded in the README
   * - R14
     - minor
     - The plan claimed the code's gain within 0.1 % of one. Summed from
       reset, the code is N(N+3)/4 + D N(N-1)/4, so its slope is
       (N-1)/(N+3) of full scale (0.940 at OSR 64, 0.985 at OSR 256), and a
       user who scales CODE by its maximum reads 4.70 pF for 5 pF.
     - One transfer, D = (4 CODE - N(N+3))/(N(N-1)) with D = (Cs - Coff)/Cref,
       for the benches, the model and the datasheet.
     - ``input_from_code`` and its tests at both ratios in
       ``tests/test_loop.py``; the logic bench's known-answer codes at OSR 64
       and 256; the transfer section of the datasheet
   * - R15
     - serious
     - A start or an OSR change during a conversion. With osr_256
       unregistered and start undefined while busy, a mid-conversion OSR
       change or a held or second start could mark with VALID a code that
       belongs to neither N, and nothing tells the user which happened.
     - osr_256 and offset_code are taken only when a start is accepted in
       the idle state, start is ignored while a conversion runs, a held
       start gives back-to-back conversions, and the busy output is high
       from an accepted start until VALID.
     - the logic bench's cases back_to_back, held_start, start_while_busy,
       osr_change, offset_change and timing (row logic_bench), and the
       planted controller fault first_accumulator_kept

3. Review of the first cut
==========================

A reading of the first transistor-level channel against its own runs found
four more cases, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R16
     - serious
     - The steps that lower OUT1P settled to 0.73 % at the slow corner
       (20 pF, code 63), against 0.1 %.
     - The DAC array's top-plate and VCM gates are two to four times wider
       and its series rppd 0.8 of their length, so the array returns to VCM
       at about the sensor's rate at the slow corner, and IBIAS1 is
       mirrored at 1.4:1 so that ota1 slews less. The bench reads each step
       across its own p2 against phases four times longer, so leakage at
       85 C is not counted as settling. No block changed its topology.
     - row settling at every corner on the extracted core (settling bench)
   * - R17
     - minor
     - The loop benches rebuilt copies of each integrator's capacitors and
       switches around its OTA and CMFB, so a change to a cell had to be
       copied by hand and an extracted core would have been judged on a
       schematic copy.
     - Both integrators have the ports that a loop break needs (the OTA's
       input apart from its network, the CMFB sense node apart from the
       OTA's CMFB gate), joined in ``cells/channel.spice``, and the benches
       instantiate the cells alone.
     - rows phase_margin, cm_phase_margin, phase_margin2 and
       cm_phase_margin2 (integrator1_loop, integrator2_loop), and
       phase_margin on the drawn core alone (``signoff/integrator1.toml``)
   * - R18
     - minor
     - The start-up bench set a negative settling time to zero, so the row
       printed 0 us at the typical and fast corners, and ota1 with its CMFB
       had no time of its own.
     - Each of a 1 us and a 100 us ramp is timed from VDDA reaching 3.0 V to
       the last entry of the bias current and of integrator1's supply
       current into 5 % of their final values, and the worst is printed as
       measured.
     - row startup (startup bench)
   * - R19
     - serious
     - ota1's open-loop gain is about 50 dB at VCM and 45 to 47 dB with
       OUT1P at VCM plus or minus 1.0 V (extracted core, typical, slow and
       fast), against the plan's 70 dB, and the INL row depends on it.
     - No fix yet. By the loop's difference equations with the measured
       gain curve, the virtual-ground error costs 4.6 to 4.8 fF of INL over
       plus or minus 5 pF at OSR 256 at the three corners, against 0.8 fF
       with infinite gain and 1.2 fF at 70 dB, inside the 10 fF row.
     - gain_db, gain_low_db and gain_high_db of integrator1_loop at every
       corner and crossing; ``benches/gain_inl.py`` on those gains; row inl
       through the model with the gain curve of the gains bench

4. Review of the drawn core
===========================

A review of the channel with its first integrator drawn and extracted read
the cells, benches, model and layout script and the logs of a clean CI run,
and ran the level shifters' hardest case. The findings on the circuit and
layout are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R22
     - serious
     - ota1's offset at ss_bcs and ff_wcs was -4.17 and 4.07 mV (mean and
       3 sigma, extracted core) against 4 mV, from a systematic part of
       -1.05 and +0.73 mV. The offset bench holds reset, where the CMFB does
       not act, so a common-mode current error of the class-AB output reads
       as offset, and three mirrors copied their diodes at another drain
       voltage or L (failure 44). The output devices stood at opposite ends
       of the NMOS row.
     - Mirror copies at the diodes' L, the CMFB reference cascoded and its
       replica sized for VCM, the output devices drawn as halves in mirror
       order about the loads' centroid. The bench reads the offset in reset
       and in hold with the CMFB acting, and the row takes the larger.
     - row offset (offset bench, 30 samples, extracted core); offset at
       every crossing (``make crossings``)
   * - R23
     - serious
     - phase_margin was 51.6 degrees at fast and 49.4 at ss_bcs. XCCP alone
       compensated the loop against the load mirror poles, which bcs does
       not move.
     - XRZ, 200 Ohm of rppd in series with XCCP, a zero near 53 MHz. XCCP
       stays at 15 pF because settling at slow has no room.
     - row phase_margin (integrator1_loop, extracted core, channel and
       drawn core alone); integrator1_loop at every crossing
   * - R24
     - serious
     - An idle offset bit returned to VCM through minimum switches, about
       65 ns at the slow corner, after the dip of SUM in p2. Settling at
       slow with 5 pF on code 16 was 0.145 % against 0.1 %, and the bench
       only stepped code 63, which has no idle bit.
     - Idle holds as wide as each bit's p1 return. The settling bench steps
       the row's sensor, half of it and a quarter of it at their own codes
       (63, 32 and 16 at 20 pF), and prints the worst step.
     - row settling (settling bench, extracted core)
   * - R29
     - checked
     - The level shifters at ss with VDDA 3.6 V and VDDL 1.08 V at -40 C,
       the strongest pull-up against the weakest pull-down, were run
       nowhere.
     - None needed. The case is a crossing of its own, slow_high_supply.
     - every block's shortest bench at slow_high_supply (``make
       crossings``, ``doc/crossings.rst``)

The findings of the same review on the model, the benches and the
documents are listed in the following table. Each figure comes from the
sign-off run of the CI run of this change (``signoff/channel.toml``,
extracted core) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R20
     - serious
     - model_agreement was missed at slow (44 fF) and fast (29 fF). The
       model took ota1's offset from the reset state, where the CMFB is
       held, while the constant charges are read against SUM in operation.
     - ota1's offset is fitted over the operating p2 cycles of the charge
       bench (SUM - VCM + OUT1/A(OUT1)), and the reset value sets only the
       state after reset. Two further terms closed the gap (failure 52): a
       charge a cycle that follows OUT1 at the start of p2 (q_level), and
       the level that CS2 takes from ota1 at the end of p1, half of
       OUT1P - OUT1N, which is not OUT1P - VCM.
     - row model_agreement at every corner (conversion bench); the model
       bench prints vos_reset_mv, vos1_mv, q_level_fc_per_v, sample_gain
       and sample_offset_mv
   * - R21
     - minor
     - The conversion bench moves the sensor and the offset code together,
       and the charge bench had no sensor, so a charge that follows the
       sensor could not be told from one that follows the offset
       capacitors.
     - ``benches/charge_sensor.sp``: 15 pF on SENSE behind 1 kOhm at codes
       48 and 32. The sensor's charge per cycle is Cs (VDDA - SUM) to
       0.1 fC at fast (model bench run for this change), so the model has
       no sensor term.
     - the charge_sensor bench inside the model bench at every corner,
       which prints sensor_charge_error_fc and sensor_residual_fc
   * - R25
     - serious
     - INL was computed at one baseline (10 pF, code 32), while the leak
       that sets it grows with the capacitance on SUM.
     - The 41-point sweep runs at 5, 10 and 15 pF with each corner's
       centring code (the code whose offset capacitance is nearest the
       baseline), and inl_ff is the worst. The sweep at the nominal codes
       16, 32 and 48 is printed beside it: at fast, 15 pF on code 48 is
       1.5 pF off centre and the sweep overloads the loop (30.9 fF, model
       bench run for this change), which is why the row takes the
       centring code.
     - row inl (model bench); the datasheet's INL curve draws the three
       baselines
   * - R26
     - minor
     - The datasheet called INL and noise met at corners where the model
       missed its agreement row, spoke of a release while a binding row
       was pending, and gave two accounts of what sets the INL.
     - The table marks model figures at a corner where model_agreement is
       missed; no document speaks of a release while a binding row is
       pending; one account of the INL.
     - ``doc/datasheet.rst``, read against ``signoff/pending`` at this
       change
   * - R27
     - minor
     - noise_p1 was a root-sum-square of per-capacitor readings, ota1's
       noise up to 1 MHz was held for a whole conversion, and the rms of
       200 conversions at one sensor depended on where that sensor sat
       within a code.
     - noise_p1 is the charge of the whole top plate (one VCM switch pair
       serves every DAC capacitor); ota1's noise at SUM is a seeded sum of
       first-order processes fitted to the .noise density, with white noise
       above; eight sensors an eighth of a code apart, 25 conversions each,
       pooled about each sensor's own mean, with the quantization printed
       apart.
     - rows noise and noise_stretch (model bench), which print
       noise_fit_error, noise_colour_uv, noise_code_span and
       noise_quantization_ff; tests of the plate charge, the density fit
       and the pooling in ``tests/test_model.py``
   * - R28
     - minor
     - vcm_error_mv was read at the pin behind 1 Ohm from the bench's own
       VDDA/2, near zero by construction.
     - VCM sits behind the 5 Ohm that the pin table allows, and reaches
       integrator1, dac_array and integrator2 on their own TopMetal1
       straps (0.9 Ohm each). The bench reads the mean and peak at the pin
       and at the switches of integrator1 and dac_array.
     - the conversion bench at every corner, which prints vcm_error_mv
       (the worst mean) and vcm_peak_mv with the figures of each node
       beside them; no row of the specification judges them

5. Review of the fitted model
=============================

A review of the channel after ota1's repair and the model's fit read the
cells, benches, model and documents that had changed, with the figures of
a clean CI run. The findings are listed in the following table. Each
figure comes from the model bench run at each corner for this change
(model, parameters from the extracted core's block benches) unless the row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R30
     - serious
     - In p2 the whole top plate of dac_array (63 units with Cwtop) sits on
       SUM while the idle bits' bottoms stay at VCM, but the model applied
       SUM's error to the sensor, the active bits and Cref alone, and its
       ideal charges left the idle part out. q_level, fitted at code 0,
       was about that plate's leak (52 and 56 fC/V at typical and slow)
       and was added again where the active bits' leak already stood.
     - The model puts the whole plate on SUM, in its ideal charges and in
       SUM's error. q_level refitted falls to 1.9 to 4.4 fC/V. The charge
       that the pin adds with a sensor on it, which the open-pin charge
       bench cannot see, is a line in the sensor through two charge_sensor
       runs (15 pF on codes 48 and 32, 5 pF on codes 16 and 0).
     - rows noise, inl and model_agreement; the model bench prints
       q_level, the pin terms and the slope of the sensor residual against
       OUT1 at each code
   * - R31
     - serious
     - ota1's density for the model was read at SUM in the reset copy of
       integrator1_noise, where VREF's noise reaches SUM differentially,
       while in p1 and p2 the CMFB makes it common mode.
     - The density is read in the p2 copy with the CMFB closed, and the
       reset reading serves only the state just after reset. At 1, 10 and
       100 kHz the p2 copy reads 79.7, 24.0 and 8.9 nV/rtHz against 97.9,
       29.2 and 10.4 in reset (typical).
     - rows noise and noise_stretch; the model bench prints both densities
       at 1, 10 and 100 kHz and the noise of each source alone
   * - R32
     - minor
     - ota1's comments gave XM9 62 uA at CMS = VREF, while the file's own
       figures give about 69 uA.
     - The words are corrected (``cells/ota1.spice``): XM9 takes about
       69 uA, the CMFB lowers CMS in hold to take the difference, and in
       reset the balance rests on XM11 and XM15. The size is left, because
       the offset row holds at every corner and crossing.
     - row offset; ``doc/crossings.rst``
   * - R33
     - minor
     - The conversion row's offset term takes d times the change of
       Cs + Coff, while the whole plate is on SUM at every code, so after
       the one-point removal d moves the charge by d times the change of
       Cs alone: about twice the term.
     - Left as it is. The term is conservative by about a factor of two
       (14 to 17 fF of the 60 fF), and the row is met with it.
     - row conversion
   * - R34
     - minor
     - sample_gain and sample_offset were fitted over plus or minus 0.5 V
       of OUT1 with CS2 as a fixed 1.25 pF, while the INL sweeps drive OUT1
       towards 0.87 V.
     - The charge bench swings OUT1 to about -0.9 and +0.9 V after its
       cycle 15, and the held level is fitted over that span with a share
       of OUT1's last step (sample_step). The fit misses by 2.1 to 3.4 mV
       over the span. CS2 is still a fixed capacitor.
     - row inl; the model bench prints the span and the fit's worst miss
