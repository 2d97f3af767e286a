.. ============================================================================
.. crossings.rst  KLARO runs at corner crossings
.. ============================================================================

KLARO corner crossings
======================

1. Runs
-------

The locked corners pair slow transistors with cold, low supply and wcs
passives, and fast transistors with hot, high supply and bcs passives. The
specification's ranges also allow the crossings below, which ``make crossings``
runs once outside CI (``tb/crossings.py``, results in
``build/crossings/crossings.csv``). Every figure is from the schematic. The
conversion time is at Ve = 0 and the drift is the spread of the codes at
Ve = +50 mV at 0, 50 and 100 C, as in the sign-off benches.

1.1 First bias
~~~~~~~~~~~~~~

The following table gives the runs made with the first cut of the bias, whose
tail at 100 C was 0.519 of its 27 C value.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - time_us (limit 12)
     - count_change (limit 3)
     - codes at 0, 50, 100 C
   * - ss_hot
     - ss, 1.08 V, 100 C, wcs
     - 10.70
     -
     -
   * - ff_low_hot
     - ff, 1.08 V, 100 C, bcs
     - 7.24
     -
     -
   * - ff_cold
     - ff, 1.32 V, 0 C, bcs
     - 4.46
     -
     -
   * - tt_passives_wcs
     - tt, 1.2 V, 100 C, wcs
     - 9.28
     -
     -
   * - tt_passives_bcs
     - tt, 1.2 V, 100 C, bcs
     - 8.90
     -
     -
   * - ss_passives_bcs
     - ss, 1.08 V, 100 C, bcs
     - 10.32
     - 4 (missed)
     - 47, 46, 50
   * - ff_passives_wcs
     - ff, 1.32 V, 100 C, wcs
     - 7.96
     - 2
     - 45, 44, 46

The ss transistors with bcs passives missed the drift limit with 4 counts, as
the second reading of the plan predicted. The low rppd raises the square-law
current, which varies as 1/(beta R^2), more than the VBE/R current, so the
tail fell too far at 100 C and the code rose there.

1.2 Retuned bias
~~~~~~~~~~~~~~~~

The bias was then retuned to a stronger square-law branch (doc/failures.rst,
note 1.18), and every crossing was run again. The following table gives the
results, all within the limits.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - time_us (limit 12)
     - count_change (limit 3)
     - codes at 0, 50, 100 C
   * - ss_hot
     - ss, 1.08 V, 100 C, wcs
     - 9.84
     -
     -
   * - ff_low_hot
     - ff, 1.08 V, 100 C, bcs
     - 6.74
     -
     -
   * - ff_cold
     - ff, 1.32 V, 0 C, bcs
     - 4.56
     -
     -
   * - tt_passives_wcs
     - tt, 1.2 V, 100 C, wcs
     - 9.00
     -
     -
   * - tt_passives_bcs
     - tt, 1.2 V, 100 C, bcs
     - 8.08
     -
     -
   * - ss_passives_bcs
     - ss, 1.08 V, 100 C, bcs
     - 8.08
     - 2
     - 46, 46, 44
   * - ff_passives_wcs
     - ff, 1.32 V, 100 C, wcs
     - 7.70
     - 0
     - 45, 45, 45

The bias block's own benches were run at the same crossings with the retuned
bias (``tb/crossings.py --benches loop,startup``). The following table gives
their figures, all within the limits (phase margin at least 60 deg, start-up at
most 10 us).

.. list-table::
   :header-rows: 1

   * - crossing
     - pm_deg
     - tail_margin_mv
     - settle_us
   * - ss_hot
     - 79.3
     - 114.9
     - 0.53
   * - ff_low_hot
     - 76.6
     - 143.0
     - 0.45
   * - ff_cold
     - 70.9
     - 295.8
     - 0.23
   * - tt_passives_wcs
     - 78.1
     - 146.0
     - 0.47
   * - tt_passives_bcs
     - 76.7
     - 106.0
     - 0.44
   * - ss_passives_bcs
     - 78.8
     - 87.1
     - 0.48
   * - ff_passives_wcs
     - 77.1
     - 180.3
     - 0.42

1.3 Final sizes
~~~~~~~~~~~~~~~

The core's headroom run (core_dc: the core and both restorers on the real bias
at Ve = -60 and +60 mV, worst of both) was run at every crossing with the
final sizes (the 1 uA trim DAC and klaro_amp as a block of its own), by
``tb/crossings.py --benches core_dc,drift_between`` on the schematic. The
following table gives its margins, all within the architecture's headroom
budget (tail and rail at least 50 mV, pair at least 0, restorer at least
100 mV).

.. list-table::
   :header-rows: 1

   * - crossing
     - tail V_SD - V_DSsat (mV)
     - pair V_SD - V_DSsat (mV)
     - V_G + abs(V_TP) - rail (mV)
     - slow rail - V_TN of restorer (mV)
   * - ss_hot
     - 191.6
     - 57.3
     - 120.7
     - 163.6
   * - ff_low_hot
     - 272.8
     - 52.8
     - 111.8
     - 154.3
   * - ff_cold
     - 423.4
     - 60.6
     - 69.2
     - 187.8
   * - tt_passives_wcs
     - 362.2
     - 58.2
     - 123.4
     - 153.7
   * - tt_passives_bcs
     - 356.5
     - 57.0
     - 120.0
     - 157.3
   * - ss_passives_bcs
     - 171.0
     - 52.3
     - 108.2
     - 176.4
   * - ff_passives_wcs
     - 525.1
     - 56.1
     - 119.5
     - 146.2

The bias's bow has its extreme between the drift bench's temperatures, so one
conversion at Ve = +50 mV was also run at 25 and 75 C at tt (the tt_between
entry of ``tb/crossings.py``, schematic). The following table sets it beside
the drift bench of the sign-off run in CI (extracted core, section 2 of the
README).

.. list-table::
   :header-rows: 1

   * - temperature
     - code at +50 mV
     - ratio_counts
     - source
   * - 0 C
     - 47
     - 47.098
     - drift bench, extracted core
   * - 25 C
     - 47
     - 46.630
     - tt_between, schematic
   * - 50 C
     - 47
     - 47.117
     - drift bench, extracted core
   * - 75 C
     - 48
     - 47.288
     - tt_between, schematic
   * - 100 C
     - 48
     - 47.548
     - drift bench, extracted core

Over the five temperatures the code spreads by 1 count and the ring ratio by
0.92 count, against the specification's 3 counts. The 25 and 75 C points come
from the schematic and the others from the extracted core. From one source,
the extracted core's ratio_temp run at tt (doc/closing.rst, section 4) gives
47.100, 46.889, 47.117 and 47.515 counts at 0, 27, 50 and 100 C, a spread of
0.63 count with its lowest point near 27 C.

1.4 Two waits before ready
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every crossing was run again by ``make crossings`` on the tree of main
bb5adba, with the controller's two waits before ready, en raised 3 us before
the first start and the final sizes, on the schematic. The following table
gives the conversion time at Ve = 0 and the crossing's temperature, the bias
loop and start-up, and the drift where the crossing runs it. Every figure
meets its row.

.. list-table::
   :header-rows: 1

   * - crossing
     - time_us (limit 12)
     - pm_deg (limit 60)
     - settle_us (limit 10)
     - count_change (limit 3), codes at 0, 50, 100 C
     - ratio_change_counts
   * - ss_hot
     - 10.12
     - 79.3
     - 0.532
     -
     -
   * - ff_low_hot
     - 6.92
     - 76.6
     - 0.449
     -
     -
   * - ff_cold (0 C)
     - 4.76
     - 70.9
     - 0.233
     -
     -
   * - tt_passives_wcs
     - 9.24
     - 78.1
     - 0.469
     -
     -
   * - tt_passives_bcs
     - 8.28
     - 76.7
     - 0.443
     -
     -
   * - ss_passives_bcs
     - 8.28
     - 78.8
     - 0.476
     - 2, 47 / 47 / 45
     - 1.514
   * - ff_passives_wcs
     - 7.88
     - 77.1
     - 0.422
     - 2, 47 / 46 / 45
     - 0.974

The headroom margins of core_dc came out equal to those of section 1.3 to the
last digit given there, because no analog block changed. The amplifier tail's
V_DS margin was least at ss_passives_bcs, 87.1 mV. The 100 C drift sessions
also converted a second time as soon as busy fell, and the two codes differed
by 0 counts at ss_passives_bcs and 1 count at ff_passives_wcs, within the
wake_code_step row. At tt_between the codes at 25 and 75 C read 46 and 47
(ratio 46.630 and 47.288 counts).

The whole circuit was also run with a 10 us supply ramp, en tied to the supply
and rst_n released 1.5 us into the ramp, so that the power-on wait alone held
ready back while the bias started with the supply (the ``supply_ramp`` entries
of ``tb/crossings.py``). The first conversion after ready and a second one
started as soon as busy fell read 47 and 47 at tt, 27 C, and 49 and 48 at ss,
1.08 V, 100 C with wcs passives, within 1 count of each other.

1.5 All four blocks drawn
~~~~~~~~~~~~~~~~~~~~~~~~~

Every crossing was run again by ``make crossings`` on the tree of main
9f61859, where ``tb/crossings.py`` simulates each block as the whole circuit's
configuration does: klaro_core, klaro_ref, klaro_amp and both restorers from
their folded extractions. The run took 17.6 minutes of wall time and
59.5 core-minutes of user CPU time with four crossings at a time. The
following table gives its figures. Every figure meets its row.

.. list-table::
   :header-rows: 1

   * - crossing
     - time_us (limit 12)
     - pm_deg (limit 60)
     - amplifier tail margin (mV)
     - settle_us (limit 10)
     - count_change (limit 3), codes at 0, 50, 100 C
     - ratio_change_counts
   * - ss_hot
     - 10.36
     - 76.9
     - 108.8
     - 0.600
     -
     -
   * - ff_low_hot
     - 7.08
     - 73.9
     - 142.8
     - 0.491
     -
     -
   * - ff_cold (0 C)
     - 4.84
     - 67.2
     - 294.5
     - 0.262
     -
     -
   * - tt_passives_wcs
     - 9.40
     - 75.4
     - 142.6
     - 0.510
     -
     -
   * - tt_passives_bcs
     - 8.52
     - 74.0
     - 102.7
     - 0.488
     -
     -
   * - ss_passives_bcs
     - 8.44
     - 76.5
     - 81.0
     - 0.547
     - 1, 47 / 47 / 46
     - 1.498
   * - ff_passives_wcs
     - 8.04
     - 74.3
     - 179.8
     - 0.450
     - 0, 46 / 46 / 46
     - 0.971

Against the schematic run of section 1.4 the conversions take up to 0.24 us
longer (ss_hot 10.36 against 10.12 us), the phase margin is up to 3.7 deg
lower (ff_cold 67.2 against 70.9 deg) and the bias settles up to 0.07 us
later, mostly from the extracted wiring of the bias and amplifier. The
amplifier tail's V_DS margin is least at ss_passives_bcs, 81.0 mV against
87.1 mV on the schematic, because the drawn input pair has fingers of 1 um in
place of one of 2 um. The core_dc margins are within 0.4 mV of section 1.3
(tail 171.2 mV, pair 52.3 mV, rail 69.0 mV and restorer 146.3 mV at their
least). The wake_code_step conversions at 100 C read 0 counts apart at both
drift crossings. At tt_between the codes at 25 and 75 C read 47 and 47 (ratio
46.892 and 47.559 counts), and the 10 us supply ramp gave 47 and 47 at tt,
27 C, and 49 and 48 at ss, 1.08 V, 100 C with wcs passives.

1.6 The fine benches at every crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every crossing was run again on the code of main 8d11a94, where the
conversions run through the conv bench's helper and each corner crossing also
runs the fine mode's shortest benches: one fine conversion at Ve = 0 for the
fine conversion time, and the fine bench for the fine span and drift from
ring periods. The run (``python3 tb/crossings.py --jobs 8``) took 28.8
minutes of wall time and 160.6 core-minutes of user CPU time, with all ten
crossings at once. Every block is simulated from its folded extraction. The
following table gives the fine figures. Every figure meets its row.

.. list-table::
   :header-rows: 1

   * - crossing
     - fine conversion time at Ve = 0 (limit 48 us)
     - fine_span_counts (limit at least 133)
     - fine_drift_counts (limit 3)
   * - ss_hot
     - 40.12
     - 175.14
     - 1.51
   * - ff_low_hot
     - 27.24
     - 155.82
     - 1.28
   * - ff_cold (0 C)
     - 18.44
     - 158.54
     - 0.84
   * - tt_passives_wcs
     - 36.52
     - 172.13
     - 0.98
   * - tt_passives_bcs
     - 32.92
     - 167.82
     - 1.84
   * - ss_passives_bcs
     - 32.84
     - 163.19
     - 2.94
   * - ff_passives_wcs
     - 31.24
     - 163.32
     - 1.88

The fine drift at ss transistors with bcs passives, 2.94 counts, lies within
2 % of its limit of 3. This is the crossing where the bias's beta R product
moves most, and its coarse ring-ratio spread at +50 mV, 1.498 counts, is also
the largest of the crossings. The datasheet names this crossing in its fine
section. No other figure of the table lies within 5 % of its
limit, and the slowest fine conversion, 40.12 us at ss_hot, is the
fine_conversion_time row's own case.

Every other figure of this run equals that of section 1.5: the conversion
times, phase margins, tail margins, settling times, core_dc margins, both
drift crossings (1, 47 / 47 / 46 and 0, 46 / 46 / 46), the codes at 25 and
75 C (47 and 47) and the supply ramps (47 and 47 at tt, 49 and 48 at ss,
1.08 V, 100 C).

