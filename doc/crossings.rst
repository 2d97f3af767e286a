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

CROSSINGS_AFTER
