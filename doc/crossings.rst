=========================
jonquil-touch crossings
=========================

1. Corners
==========

The channel is signed off at three corners: typical (tt, 3.3 V, 27 C), slow
(ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 85 C, passives bcs).
The specification's ranges also allow the crossings below, where each
block's shortest bench was run once, outside CI, by ``make crossings`` on
``benches/crossings.toml``. The logic supply is 1.08 V wherever VDDA is
3.0 V and 1.32 V at 3.6 V.

The crossings are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - VDDA
     - Temperature
     - Passives
   * - slow
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 3.0 V
     - 85 C
     - wcs
   * - fast_hot_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - ss_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 3.6 V
     - 85 C
     - wcs

The first integrator is simulated from its extracted layout in every run
that holds it (integrator1_loop, startup, offset, shield and settling).
Every other block is schematic. integrator1_loop and settling ran on the
final layout. The startup, offset and shield runs began while the mirror
tracks of the layout were being reordered, so some of them saw up to 26 fF
more wiring on NB than the final layout has. The slow corner's settling
figure is the sign-off run's (0.066 %), so settling was not repeated there.

2. Findings
===========

Every block works at every crossing: the integrators hold their loops, the
quantizer decides every bit, the phase generator keeps a gap of at least
8.2 ns, the shield follows the sensor within 1.3 mV, and the first
integrator settles to 0.044 % or better at the four crossings (0.034 % at
slow and hot), with the core extracted. The cases that miss a row, give no
usable figure or call for a remark are listed in the next table. Those that
miss a row or give no figure stand in ``signoff/pending`` under the key
crossings.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Bench and crossing
     - Result
     - Cause, or what is known
   * - integrator1_loop at ss_bcs
     - phase_margin 49.4 degrees at the bench's 19 uA and 49.6 degrees at
       the 15 uA that the bias block gives there, against 50 (extracted
       core)
     - Not isolated by a run of its own. With bcs capacitors the output
       capacitor is 10 % below its 15 pF, which likely raises the hold
       crossover while the ss load mirror poles stay low. A larger output
       capacitor would cost settling at the slow corner, which is 0.066 %
       against the project's budget of 0.07 %, so no change was made.
   * - offset at ss_bcs and ff_wcs
     - -1.05 mV +/- 3.12 mV and 0.73 mV +/- 3.34 mV (mean and 3 sigma,
       30 samples), -4.17 and 4.07 mV at the edge against 4 mV (extracted
       core, bias block in the bench)
     - The systematic offset moves from -0.13 mV at typical to -1.05 and
       +0.73 mV, while 3 sigma stays between 3.1 and 3.4 mV. Its cause in
       the class-AB output stage is not found yet. The row is judged at the
       typical corner, where it is met.
   * - integrator2_loop at ss_bcs
     - cm_phase_margin2 prints 0 degrees
     - The p2 common-mode loop gain is numerically noisy at this crossing
       (its phase jumps by up to 180 degrees between neighbouring points
       from 1 to 50 MHz), so no crossover can be read. integrator2_step at
       the same crossing settles within 100 ns with c1 = 0.625 and
       a2 = 0.250 and a common-mode excursion within 61 mV (schematic, run
       by hand with ``signoff sim benches/crossings.toml integrator2_step
       --corner ss_bcs``), so the block works. The AC figure stays open.
   * - startup at slow_hot and fast_hot_low
     - 0.006 us and -0.026 us
     - Both loops settle within a few ns of VDDA reaching 3.0 V, or just
       before, which the bench prints as it is measured.
   * - integrator1_loop at slow_hot and fast_hot_low
     - gain 49.5 dB at VCM and 41 dB with OUT1P at VCM plus or minus 1.0 V
     - At 85 C and 3.0 V the output stage runs short of headroom at the
       edge of the swing. By the loop's difference equations
       (``benches/gain_inl.py``) that gain costs 6.0 and 6.4 fF of INL at
       OSR 256, inside the 10 fF row, against 4.6 to 4.8 fF at the three
       corners.

3. Results
==========

The tables of this section were written by ``benches/crossings_table.py``
from the logs that ``make crossings`` left in ``build/crossings``. Each cell
gives the figure as the bench printed it, or the range of its values where
the bench ran more than one point, and the offset gives the mean and 3 sigma
of 30 mismatch samples.

Results of integrator1_loop at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - phase_margin_deg
     - cm_phase_margin_deg
     - gain_db
     - gain_low_db
     - gain_high_db
   * - slow
     - 53.12
     - 93.08 to 94.18
     - 50.8
     - 45.59
     - 45.16
   * - slow_hot
     - 55.32
     - 92.12 to 93.38
     - 49.51
     - 40.87
     - 41.16
   * - fast_hot_low
     - 51.88
     - 94.6 to 96.35
     - 49.44
     - 41.35
     - 41.66
   * - ss_bcs
     - 49.35
     - 94.85 to 96.3
     - 50.68
     - 45.49
     - 45.04
   * - ff_wcs
     - 54.83
     - 92.53 to 93.86
     - 50.2
     - 47.12
     - 47.25

Results of integrator2_loop at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - phase_margin_deg
     - cm_phase_margin_deg
   * - slow
     - 77.18
     - 80.08
   * - slow_hot
     - 78.4
     - 80.5
   * - fast_hot_low
     - 77.09
     - 80.32
   * - ss_bcs
     - 76.52
     - 2.842e-14
   * - ff_wcs
     - 77.63
     - 80.28

Results of startup at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us
   * - slow
     - 0.04878
   * - slow_hot
     - -0.005866
   * - fast_hot_low
     - -0.02637
   * - ss_bcs
     - 0.0206
   * - ff_wcs
     - 0.1938

Results of offset at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - vos_mv
   * - slow
     - -0.79 +/- 3.11 (3 sigma)
   * - slow_hot
     - 0.34 +/- 3.29 (3 sigma)
   * - fast_hot_low
     - 0.33 +/- 3.34 (3 sigma)
   * - ss_bcs
     - -1.05 +/- 3.12 (3 sigma)
   * - ff_wcs
     - 0.73 +/- 3.34 (3 sigma)

Results of quantizer at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - errors
     - delay_ns
     - bitlv_max_v
   * - slow
     - 0
     - 1.687
     - 1.169
   * - slow_hot
     - 0
     - 2.099
     - 1.148
   * - fast_hot_low
     - 0
     - 1.573
     - 1.12
   * - ss_bcs
     - 0
     - 1.687
     - 1.169
   * - ff_wcs
     - 0
     - 1.317
     - 1.356

Results of dac_charge at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - charge_pc
   * - slow
     - 45.55
   * - slow_hot
     - 45.58
   * - fast_hot_low
     - 37.38
   * - ss_bcs
     - 37.33
   * - ff_wcs
     - 54.74

Results of phase_generator at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - gap_ns
     - p1_ns
     - p2_ns
   * - slow
     - 12.29
     - 230.2
     - 231.3
   * - slow_hot
     - 12.3
     - 230.2
     - 231.5
   * - fast_hot_low
     - 8.228
     - 236.9
     - 237.8
   * - ss_bcs
     - 8.557
     - 235.8
     - 236.7
   * - ff_wcs
     - 11.87
     - 232.3
     - 232.8

Results of shield at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - difference_mv
   * - slow
     - 0.8925
   * - slow_hot
     - 1.143
   * - fast_hot_low
     - 0.8064
   * - ss_bcs
     - 0.6583
   * - ff_wcs
     - 1.284

Results of settling at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - error_pct
     - sum_min_v
     - out1n_min_v
     - out1p_min_v
   * - slow_hot
     - 0.03379
     - 1.378
     - 0.5453
     - 1.167
   * - fast_hot_low
     - 0.02682
     - 1.343
     - 0.7662
     - 0.9923
   * - ss_bcs
     - 0.01586
     - 1.329
     - 0.6945
     - 0.9859
   * - ff_wcs
     - 0.04398
     - 1.649
     - 0.6351
     - 1.401
