.. ============================================================================
.. closing.rst  KLARO corner closure and the drawn core
.. ============================================================================

KLARO corner closure and the drawn core
=======================================

1. Simulator tolerance
----------------------

The whole-circuit benches once ran at reltol 1e-3 to save CPU time. The conv
bench and one drift point were run at tt on the schematic at both settings
(``signoff sim signoff/klaro.toml conv --corner tt`` and ``drift_point``, in two
clones of main 4250081 whose harness differed only in its reltol). The CPU time
is the user time of each run's ngspice process. The following table gives the
results.

.. list-table::
   :header-rows: 1

   * - run
     - reltol
     - codes at -60 / 0 / +50 mV
     - ratio_counts
     - CPU (s)
   * - conv
     - 1e-3
     - -52 / 0 / 45
     -
     - 496
   * - conv
     - 1e-4
     - -52 / 0 / 46
     -
     - 851
   * - drift point, +50 mV
     - 1e-3
     - 45
     - 45.703
     - 288
   * - drift point, +50 mV
     - 1e-4
     - 46
     - 45.720
     - 516

The ring ratio agreed within 0.02 count, but the code at +50 mV did not, so
1e-3 was dropped from the harness. The trim bench's figures come from ring
frequencies alone. One of its samples (seed 1) gave an untrimmed offset of
-0.0110 mV at 1e-3 and -0.0116 mV at 1e-4, and a residual of -0.1410 and
-0.1426 mV, for 18 % more CPU time at 1e-4. The trim bench therefore runs at
1e-4 as well, and every bench now takes the configuration's reltol.

2. Trim resolution
------------------

The trim DAC steers 31 unit PMOS fingers, mirrored from vbp, between the two
rails. The unit finger went from L 10 um to L 20 um, which halves its current
from 64 to 32 nA (a DC run at tt with vbp from the bias diode) and the DAC from
2 to 1 uA. The following table gives the trim bench's figures over 30 mismatch
samples at tt, 27 C, on the schematic (``signoff sim signoff/klaro.toml trim
--corner tt``, the earlier figures from the sign-off run of main 4250081).

.. list-table::
   :header-rows: 1

   * - figure
     - 2 uA DAC
     - 1 uA DAC
   * - trim step
     - 0.52 mV
     - 0.257 to 0.269 mV
   * - trim half-range (15.5 steps)
     - 8.1 mV
     - 4.1 mV
   * - untrimmed offset, sigma
     - 0.251 mV
     - 0.250 mV
   * - untrimmed offset, range
     - -0.56 to +0.43 mV
     - -0.57 to +0.42 mV
   * - trimmed offset, range
     - -0.29 to +0.36 mV
     - -0.23 to +0.23 mV
   * - untrimmed share of the half-range
     - sigma 0.031
     - sigma 0.062, -0.14 to +0.10

The half-range of 4.1 mV is split as follows: 1.0 mV for 4 sigma of the
untrimmed offset, 1 count (about 0.9 mV) for the drawn core's systematic
offset, which the balance_point row bounds, and the remaining 2.2 mV as an
allowance for a kit mismatch model that reads low. The architecture's budget
from area rules alone was 1.3 mV sigma, against the 0.25 mV that the kit's
model gives, so the allowance covers a true sigma of up to about 0.8 mV.

3. Bias loop break
------------------

The VBE/R amplifier is now a block of its own, klaro_amp, and the loop bench
injects a voltage and a current between its output and klaro_ref's gate line
(Middlebrook's double injection). The circuit is unchanged. The following
table gives the loop bench before and after the move
(``signoff sim signoff/klaro.toml loop --corner CORNER``, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - pm_deg at 0 C, before / after
     - pm_deg at 100 C, before / after
   * - tt
     - 73.243 / 73.243
     - 77.412 / 77.414
   * - ss_cold
     - 75.591 / 75.591
     - 79.306 / 79.306
   * - ff_hot
     - 70.878 / 70.878
     - 75.596 / 75.602

The small change at 100 C comes from the start-up pull-down of klaro_ref,
whose drain now sits on the gate-line side of the break.
