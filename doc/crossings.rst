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
3.0 V and 1.32 V at 3.6 V, except at slow_high_supply, where VDDA 3.6 V meets
VDDL 1.08 V. That crossing sets the strongest level-shifter pull-up against
the weakest pull-down.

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
   * - slow_high_supply
     - ss
     - 3.6 V
     - -40 C
     - wcs

The first integrator is simulated from its extracted layout in every run
that holds it (integrator1_loop, startup, offset, shield and settling).
Every other block is schematic. Every run of this document simulates the
circuit and layout of this change, run by ``make -j4 crossings`` one bench
and crossing at a time. The slow crossing is the sign-off's slow corner.

2. Findings
===========

Every block works at every crossing. The first integrator keeps at least
61 degrees of phase margin and its offset stays within plus or minus
3.3 mV (mean and 3 sigma of 30 samples), the second integrator keeps 76
degrees, the quantizer decides every case of its bench, the phase generator
keeps a gap of at least 8.2 ns, the shield follows the sensor within
1.1 mV, and the first integrator settles to 0.081 % or better with the core
extracted. The cases that call for a remark are listed in the next table.
None misses a row.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Bench and crossing
     - Result
     - Cause, or what is known
   * - quantizer at slow_high_supply
     - In a first run the first +1 mV case decided 0 (2 errors).
     - The NOR stacks after the StrongARM held a history-dependent node
       (``doc/failures.rst``, failure 50). With the constant input at VDDA
       every case decides, and the table below gives the run after that
       change.
   * - offset at ff_wcs
     - 0.51 mV +/- 2.77 mV (mean and 3 sigma), the widest of the crossings
     - The systematic part in reset is +0.6 mV there, from XM15's channel
       length modulation at 3.6 V against the sinks. In hold it is
       +0.13 mV.
   * - startup at slow_hot and fast_hot_low
     - -0.006 us and -0.026 us
     - Both loops settle within a few ns of VDDA reaching 3.0 V, or just
       before, which the bench prints as it is measured.
   * - integrator1_loop at slow_hot and fast_hot_low
     - gain 50.5 to 50.6 dB at VCM and 42.3 to 42.9 dB with OUT1P at VCM
       plus or minus 1.0 V
     - At 85 C and 3.0 V the output stage runs short of headroom at the
       edge of the swing. By the loop's difference equations
       (``benches/gain_inl.py``) that gain costs 5.4 and 5.5 fF of INL at
       OSR 256, inside the 10 fF row, against 3.9 to 4.1 fF at the three
       corners.
   * - settling at slow_high_supply
     - 0.081 % at 20 pF, against the row's 0.1 % (0.061 % at slow)
     - At 3.6 V the full-scale step is 20 % larger than at 3.0 V, while ss
       at -40 C gives ota1 the least bias current, so ota1 slews longer.
       The design's 0.07 % budget is held at the three sign-off corners.
   * - settling_4mhz at every crossing
     - 0.14 to 4.8 %
     - The stretch row is missed at every crossing, as at the corners, and
       gates nothing.

3. Results
==========

The tables of this section were written by ``benches/crossings_table.py``
from the logs that ``make crossings`` left in ``build/crossings``. Each cell
gives the figure as the bench printed it, or the range of its values where
the bench ran more than one point, and the offset gives the mean and 3 sigma
of 30 mismatch samples. vos_mv is the larger of the offsets in reset and in
hold of each sample. The settling figures are the worst step of the 20 pF
row sensor and its 10 pF and 5 pF idle-bit steps.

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
     - 67.31 to 69.38
     - 94.1 to 95.17
     - 51.61
     - 46.7
     - 46.67
   * - slow_hot
     - 66.43 to 69.56
     - 93.15 to 94.27
     - 50.61
     - 42.28
     - 42.3
   * - fast_hot_low
     - 61.25
     - 95.15 to 96.89
     - 50.52
     - 42.83
     - 42.91
   * - ss_bcs
     - 62.09
     - 95.31 to 96.86
     - 51.48
     - 46.58
     - 46.55
   * - ff_wcs
     - 66.28 to 69.65
     - 93.63 to 94.82
     - 51.25
     - 48.4
     - 48.49
   * - slow_high_supply
     - 67.17 to 69.58
     - 93.94 to 95.01
     - 52.14
     - 49.95
     - 49.99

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
     - 80.17
   * - ff_wcs
     - 77.63
     - 80.28
   * - slow_high_supply
     - 77.03
     - 80.15

Results of integrator2_step at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - c1
     - a2
     - settling_pct
   * - slow
     - 0.6248
     - 0.2498
     - 0
   * - slow_hot
     - 0.625
     - 0.2498
     - 5.72e-05
   * - fast_hot_low
     - 0.6251
     - 0.2498
     - 5.72e-05
   * - ss_bcs
     - 0.6248
     - 0.2498
     - 0
   * - ff_wcs
     - 0.6251
     - 0.2498
     - 0
   * - slow_high_supply
     - 0.6249
     - 0.2498
     - 0

Results of startup at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us
   * - slow
     - 0.04867
   * - slow_hot
     - -0.006118
   * - fast_hot_low
     - -0.02639
   * - ss_bcs
     - 0.02086
   * - ff_wcs
     - 0.1936
   * - slow_high_supply
     - 0.2156

Results of offset at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - vos_mv
     - vos_reset_mv
     - vos_hold_mv
   * - slow
     - 0.12 +/- 2.46 (3 sigma)
     - 0.10 +/- 2.25 (3 sigma)
     - 0.10 +/- 1.80 (3 sigma)
   * - slow_hot
     - 0.17 +/- 2.61 (3 sigma)
     - 0.19 +/- 2.39 (3 sigma)
     - 0.12 +/- 1.83 (3 sigma)
   * - fast_hot_low
     - 0.25 +/- 2.67 (3 sigma)
     - 0.30 +/- 2.44 (3 sigma)
     - 0.13 +/- 1.84 (3 sigma)
   * - ss_bcs
     - 0.08 +/- 2.48 (3 sigma)
     - 0.04 +/- 2.26 (3 sigma)
     - 0.10 +/- 1.80 (3 sigma)
   * - ff_wcs
     - 0.51 +/- 2.77 (3 sigma)
     - 0.60 +/- 2.43 (3 sigma)
     - 0.13 +/- 1.85 (3 sigma)
   * - slow_high_supply
     - 0.28 +/- 2.43 (3 sigma)
     - 0.26 +/- 2.25 (3 sigma)
     - 0.10 +/- 1.80 (3 sigma)

Results of quantizer at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - errors
     - delay_ns
     - bitlv_max_v
   * - slow
     - 0
     - 1.617
     - 1.169
   * - slow_hot
     - 0
     - 2.104
     - 1.148
   * - fast_hot_low
     - 0
     - 1.574
     - 1.12
   * - ss_bcs
     - 0
     - 1.617
     - 1.169
   * - ff_wcs
     - 0
     - 1.319
     - 1.356
   * - slow_high_supply
     - 0
     - 1.391
     - 1.169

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
   * - slow_high_supply
     - 54.68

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
   * - slow_high_supply
     - 12.18
     - 230.4
     - 231.4

Results of shield at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - difference_mv
   * - slow
     - 0.7747
   * - slow_hot
     - 0.9549
   * - fast_hot_low
     - 0.716
   * - ss_bcs
     - 0.6337
   * - ff_wcs
     - 1.076
   * - slow_high_supply
     - 0.7965

Results of settling at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - error_pct
     - sum_min_v
     - out1n_min_v
     - out1p_min_v
   * - slow
     - 0.06127
     - 1.371
     - 0.4212
     - 1.117
   * - slow_hot
     - 0.04445
     - 1.369
     - 0.4975
     - 1.116
   * - fast_hot_low
     - 0.02635
     - 1.35
     - 0.7316
     - 0.9587
   * - ss_bcs
     - 0.01698
     - 1.343
     - 0.7095
     - 0.9435
   * - ff_wcs
     - 0.05316
     - 1.664
     - 0.5905
     - 1.364
   * - slow_high_supply
     - 0.08067
     - 1.648
     - 0.513
     - 1.357
