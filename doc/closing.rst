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

4. Drawn core
-------------

klaro_core is drawn by layout/klaro_core.py from the kit's PCells and measures
185.3 um by 59.0 um. The floorplan is symmetric about one vertical axis, as
given in the following table.

.. list-table::
   :header-rows: 1

   * - region
     - content
     - matching
   * - top centre
     - tail, 16 fingers of 5 um in one row, vdd well
     - one dummy finger at each end
   * - centre
     - input pair, two rows of 10 fingers of 5 um, tail well
     - rows ABBAABBAAB over BAABBAABBA, so both devices share one centroid;
       one dummy finger at each row end
   * - left and right
     - ring_p and ring_n, each in its own rail well, every cap_cmim stacked
       over its own inverter
     - ring_n is the mirror image of ring_p's cell; rail_p and rail_n run
       mirrored on the same layers
   * - below the pair
     - trim DAC, 4 x 8 array of unit fingers inside a ring of 28 dummy units,
       vdd well
     - bit 4 on a checkerboard, bits 1 to 3 in pairs placed point-symmetric
       about the array's centre
   * - bottom
     - steering switches (rail_p side left, rail_n side right), complement
       inverters, trim ports
     - switches mirrored

Three departures from a strict mirror remain. The pair's gate and rail lines
sit at different heights within a row, with equal lengths, layers and via
counts for each net and its partner. Bit 0 sits at one array corner, because
the array's own dummy at the opposite corner shares a vdd gate line with the
dummy ring. The complement inverters sit on the left, under the rail_p
switches. The 35 layout-only dummies have gate, drain and source on one net.

The kit's KLayout deck finds no error, and signoff matches the layout with its
64 devices and 14 ports. Magic writes 228 MOS stripes, 10 cap_cmim and 190
wiring capacitors (488.5 fF in all). ``make extract`` folds the 193 stripes of
schematic devices back into their 54 devices and drops the 35 dummies, and
keeps every capacitor. Both configurations simulate this folded netlist.

The extracted wiring is balanced between the rings. Every node of ring_p
carries the same wiring capacitance as its partner in ring_n, rail_p carries
57.48 fF against 57.17 fF on rail_n, and vref 32.02 fF against 31.99 fF on
vin. The following table gives the rings bench on the schematic and on the
extracted core (``signoff sim signoff/klaro_core.toml rings --corner CORNER``,
with ``--schematic`` for the first column).

.. list-table::
   :header-rows: 1

   * - corner
     - f at Ve = 0, schematic / extracted (MHz)
     - span_counts, schematic / extracted
     - code_est_0, schematic / extracted
   * - tt
     - 21.50 / 20.31
     - 100.05 / 100.58
     - 0.151 / 0.153
   * - ss_cold
     - 20.36 / 19.23
     - 105.30 / 105.78
     - 0.149 / 0.152
   * - ff_hot
     - 18.66 / 17.64
     - 95.32 / 95.95
     - 0.150 / 0.151

The wiring slows both rings by 5.5 % and moves the balance point by at most
0.003 count. The balance_point row of signoff/klaro_core.toml bounds
code_est_0 to one count either side of the schematic's 0.15 at every corner.
The planted fault ring_detour (tests/faults/ring_detour.patch) routes node p3
of ring_p round the core on Metal4, which adds 29 fF to p3 alone and moves
code_est_0 at tt to -1.557, outside the row.

Before klaro_core's layout key was set in signoff/klaro.toml, the benches that
probe the core by device name and one whole-circuit conversion were run once
on the extracted core at tt. The following table gives the results
(``signoff sim signoff/klaro.toml BENCH --corner tt``, CPU time from the
processes).

.. list-table::
   :header-rows: 1

   * - bench
     - figures, extracted core
     - figures, schematic
     - CPU (s)
   * - conv
     - -54 / 0 / 46, span 100, 6.54 us at 0 mV
     - -52 / 0 / 46, span 98, 6.06 us at 0 mV (section 1)
     - 743
   * - trim, 30 samples
     - untrimmed sigma 0.251 mV, trimmed -0.186 to +0.164 mV, share -0.127
       to +0.117
     - untrimmed sigma 0.250 mV, trimmed -0.228 to +0.229 mV (section 2)
     - 94 to 127 a sample
   * - core_dc
     - tail 282.7 mV, pair 62.1 mV, rail 84.1 mV, restorer 186.2 mV
     - tail 282.7 mV, rail 84.2 mV, restorer 186.3 mV
     - 76
   * - ratio_temp
     - ratio spread 0.626 count over 0 to 100 C
     - 0.655 count
     - 279

The extracted conversion ran in 743 s for three conversions, against 851 s for
the schematic conv run at the same reltol, so the folded netlist adds no CPU
time that the machine's load does not hide. A drift point at tt took 410 s
with the default solver and 415 s with KLU, with equal results, so the
default solver stays.

5. Folded extraction
--------------------

The folded netlist gives each device the drawn junctions (as, ad, ps, pd) of
its stripes, summed in the device's own orientation, and pre_layout=0, so the
kit adds no overlap and fringe allowance on top of the extracted wiring. Each
device is written as m equal fingers of one stripe's width rather than with
ng, because the kit divides a device's outer fringe capacitance by ng, while
Magic writes every stripe as a device of one finger. Written with ng and the
junctions, each ring node carried about 13 fF less than its stripes and ring_p
ran at 22.11 MHz against 21.08 MHz. The drawn junctions equal the kit's own
estimates for these PCell devices, and the 35 dummies move no frequency by more
than 0.01 %. The kit scales the threshold and mobility mismatch of a device by
m l w, as it scales those of ng fingers by their whole width, so only its
4 nm width mismatch now falls on one finger instead of the whole device.

The following table gives the rings bench at tt on the schematic, on the
folded netlist and on signoff's own extraction of the layout, with frequencies
in MHz as f_p / f_n.

.. list-table::
   :header-rows: 1

   * - netlist
     - f at -60 mV
     - f at 0 mV
     - f at +50 mV
     - span_counts
     - code_est_0
     - CPU (s)
   * - schematic
     - 15.605 / 26.780
     - 21.501 / 21.476
     - 25.963 / 16.504
     - 100.05
     - 0.151
     - 147
   * - folded
     - 15.267 / 26.304
     - 21.083 / 21.058
     - 25.495 / 16.152
     - 100.62
     - 0.156
     - 145
   * - signoff's own extraction
     - 15.264 / 26.307
     - 21.083 / 21.059
     - 25.499 / 16.149
     - 100.67
     - 0.149
     - 341

The folded netlist agrees with the extraction within 0.02 % in every ring
frequency and 0.006 count in code_est_0, at less than half the CPU time. The
previous fold, with ng and the kit's pre-layout allowance, ran ring_p at
20.31 MHz. The comparison is rerun with the following commands::

   make extract
   signoff sim signoff/klaro_core.toml rings --corner tt --out build/fold/folded
   signoff sim signoff/klaro_core.toml rings --corner tt -D folded= --out build/fold/magic
   signoff sim signoff/klaro_core.toml rings --corner tt --schematic --out build/fold/schematic

With this fold, ring_detour moves code_est_0 at tt to -1.622, outside the
balance_point row.

The trim bench's untrimmed sigma over its 30 samples on the extracted core
rose from 0.251 mV with the previous fold to 0.328 mV in the sign-off run of
main 9ced5cd, and trim_range from 0.062 to 0.080 against its limit of 0.25.
The kit draws one width error of 4 nm for a device, so with m fingers it falls
on one finger's width, where with ng it fell on the whole width. Independent
fingers would lie between the two. The two causes, this and the changed draw of
each sample, were not separated. Four samples on each netlist
(``signoff sim signoff/klaro.toml trim --corner tt --samples 4``, with and
without ``--schematic``) gave 0.344 mV on the schematic and 0.214 mV on the
extracted core, too few samples to tell.

6. Simulator tolerance with the fine mode
-----------------------------------------

One coarse and one fine whole-circuit conversion at Ve = +10 mV were run at
tt, 27 C and at ss_cold, 100 C, at reltol 1e-4, 2e-4, 3e-4 and 1e-3, each in
its own session on the folded extracted core with the other blocks'
schematics, as in the sign-off run (``make reltol``, which runs
``tb/reltol_study.py``, on main 45d2d85). The CPU time is each session's own,
read from /proc, with three sessions side by side. The following table gives
the results.

.. list-table::
   :header-rows: 1

   * - case
     - reltol
     - code
     - ratio_counts
     - time (us)
     - CPU (s)
   * - tt, coarse
     - 1e-4 / 2e-4 / 3e-4 / 1e-3
     - 11 / 11 / 11 / 11
     - 11.0859 / 11.0853 / 11.0846 / 11.0833
     - 6.12 / 6.12 / 6.12 / 6.12
     - 216 / 180 / 166 / 132
   * - tt, fine
     - 1e-4 / 2e-4 / 3e-4 / 1e-3
     - 45 / 45 / 45 / 45
     - 44.3436 / 44.3434 / 44.3408 / 44.3257
     - 23.56 / 23.56 / 23.56 / 23.56
     - 559 / 473 / 410 / 287
   * - ss_cold, 100 C, coarse
     - 1e-4 / 2e-4 / 3e-4 / 1e-3
     - 12 / 12 / 12 / 12
     - 11.5772 / 11.5763 / 11.5761 / 11.5714
     - 9.88 / 9.96 / 9.96 / 9.96
     - 169 / 147 / 129 / 99
   * - ss_cold, 100 C, fine
     - 1e-4 / 2e-4 / 3e-4 / 1e-3
     - 46 / 46 / 46 / 46
     - 46.3087 / 46.3066 / 46.3043 / 46.2872
     - 38.36 / 38.36 / 38.36 / 38.36
     - 481 / 408 / 371 / 268

A looser tolerance is taken only if ratio_counts moves by less than 0.01 count
and the conversion time by less than 0.01 us from the 1e-4 run in every case.
ratio_counts stays within that bound up to 3e-4, and the fine conversions at
1e-3 move it by 0.018 and 0.022 count. The coarse conversion at ss_cold and
100 C, however, ends 0.08 us later at every looser tolerance, one tick of the
gated synchroniser clock (four clk cycles), because its last stop level now
reaches clk just after a tick instead of before it. The configurations
therefore stay at reltol 1e-4. No code moved.

The same study on the schematic core (``--schematic``) gave the same picture
with a different case: there the fine conversion at ss_cold and 100 C ended
0.08 us later at 3e-4 and 1e-3, and 2e-4 held every bound.

The fine conversions alone meet both bounds up to 3e-4 on the extracted core
(0.0028 and 0.0044 count, the same times), so with every analog block drawn
the fine sessions of the fine_timing and conv benches run at 3e-4 and every
coarse session stays at 1e-4. A fine conversion then costs about a quarter
less CPU, and the two longest single sessions of CI end earlier (doc/failures.rst,
note 1.41).

7. Offset sigma by fold form
----------------------------

The fold writes each device of the drawn core as m fingers of one stripe's
width, and the kit draws one width and threshold error for all m copies. The
schematic's ng form spreads one draw over the whole width in the same way, but
with the kit's own finger geometry. The untrimmed sigma rose from 0.251 to
0.328 mV when the folded core replaced the schematic, and two causes were
mixed in that change: the form of the devices and a new draw for every sample,
because the kit draws mismatch per instance in netlist order and the folded
netlist orders its lines differently from the schematic.

The two forms were therefore compared on one netlist. ``fold_extracted.py
--fingers ng`` wrote the folded core of main 6fd06c7 with whole devices (w,
ng and the summed junctions) in exactly the line order of the m form, and the
trim bench ran 30 samples on each form with the same seeds, the bias and
restorers on their schematics in both:

.. code-block:: sh

   python3 layout/fold_extracted.py ip/klaro_core.spice build/magic/klaro_core.spice ng.spice --fingers ng
   signoff sim signoff/klaro.toml trim --corner tt -D core_extracted=ng.spice

The following table gives the sample statistics of both runs.

.. list-table::
   :header-rows: 1

   * - figure, 30 samples at tt
     - m form (sigma, mean)
     - ng form (sigma, mean)
     - correlation of the samples
   * - offset_pair_mv
     - 0.329, 0.081
     - 0.319, 0.054
     - 0.956
   * - offset_untrimmed_mv
     - 0.328, 0.098
     - 0.321, 0.073
     - 0.964
   * - offset_mv (trimmed)
     - 0.111, 0.000
     - 0.108, -0.006
     - 0.654
   * - untrimmed_share, worst sample
     - 0.227
     - 0.212
     -

With the same draws the two forms agree to about 2 % in sigma, so the rise
from 0.251 to 0.328 mV came from the new draws, not from the fold's form. The
m form gives the slightly larger sigma and is the form that the sign-off runs
use. Fingers with independent errors, as on silicon, average to about the
whole device's sigma, so the ng form is the closer estimate and the m form
bounds it from above.
