.. ============================================================================
.. datasheet.rst  KLARO windowed ring-oscillator ADC datasheet
.. ============================================================================

KLARO windowed ring-oscillator ADC
==================================

1. Description
--------------

KLARO is a hard macro on IHP SG13G2 that digitises the error Ve = vin - vref
between a buck converter's feedback divider and its reference into a signed
8-bit code. Two current-starved ring oscillators run on the drain currents of a
PMOS differential pair. A fixed-number controller starts both ring counters
together and stops them when the first reaches m, so the code depends only on
the ratio of the two ring frequencies, which follows the ratio of the branch
currents. A CTAT tail current holds the pair's overdrive, and with it that
ratio, flat from 0 to 100 C. This is the technique of "A Novel Technique for
Improving Temperature Independence of Ring-ADCs" (Li, Chen and Zhou), sections
3 to 5. The offset is trimmed once in production through a 5-bit steering DAC.
The static pin fine selects the window: m = 128 in the coarse mode, for about
0.9 mV per count over +-60 mV, and m = 512 in the fine mode, for about 0.23 mV
per count over about +-28 mV (section 12). A buck controller can use the fine
mode near regulation and the coarse mode during transients.

The signal path is shown below.

::

   vref --+                      rail_p +--------+ p4,p5 +-----------+ clk_p +------------+
          |  +-----------------+ ------>| ring_p |------>| restore_p |------>|            | code[7:0]
          +->| pair, tail and  |        +--------+       +-----------+       | klaro_ctrl | valid
   vin ----->| 5-bit trim DAC  | rail_n +--------+ n4,n5 +-----------+ clk_n | (fixed     | busy
             |                 | ------>| ring_n |------>| restore_n |------>|  number)   | ready
             +--------^--------+        +--------+       +-----------+       +-----^------+ fault
                      | vbp          klaro_core                                    | clk rst_n start
             +--------+--------+
   en ------>| klaro_ref and   |  I_T = k_A VBE/R_A - k_B I_B
             | klaro_amp       |
             +-----------------+

The blocks are given in the following table.

.. list-table::
   :header-rows: 1

   * - block
     - function
   * - klaro_ref, klaro_amp
     - CTAT tail bias: an npn13G2 VBE across an rppd resistor, held by the
       VBE/R amplifier, minus a square-law current from a beta multiplier;
       start-up and enable
   * - klaro_core
     - PMOS input pair, tail, 31-unit steering trim DAC and both five-stage
       rings with their node capacitors, drawn as one matched layout
   * - klaro_restore
     - DCVS level restorer from a ring's reduced swing to vdd, used twice
   * - klaro_ctrl
     - counters and fixed-number controller, SystemVerilog

Every figure in this datasheet names its source: the Python model
(model/klaro_model.py, parameters from block simulations at the same corner),
the transistors with extracted netlists ("extracted"), or the transistors from
schematics alone ("schematic"). Unless stated, the figures and the plots
come from the sign-off run inside ``.ci/run`` on a clean clone of main 8d11a94
with an empty HOME, on 2026-12-24, where all four analog blocks are drawn and
every transistor bench simulates their extractions, with estimated wire loads
only between the blocks. The plots are drawn by ``doc/plot_datasheet.py`` from
the run's folder (``make datasheet`` after a whole sign-off run).

2. Pins
-------

The pins are given in the following table.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vin
     - analog input
     - feedback divider output, 0.25 V common mode
   * - vref
     - analog input
     - reference, 0.25 V
   * - en
     - input
     - high enables the bias; low stops every static current and aborts a
       conversion
   * - clk
     - input
     - controller clock, 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - one clk pulse starts a conversion
   * - fine
     - input
     - static window mode, low for the coarse mode (stop at 128 counts), high
       for the fine mode (stop at 512 counts); taken at an accepted start and
       held until busy falls
   * - trim[4:0]
     - input
     - static trim code; 16 steers one more unit to ring_p than to ring_n
   * - code[7:0]
     - output
     - count_p - count_n, two's complement, saturated at -128 and +127
   * - valid
     - output
     - one clk pulse when code is updated
   * - busy
     - output
     - high from an accepted start until the ring domains read back cleared
       after valid or a time-out
   * - ready
     - output
     - high once 500 clk cycles (10 us) have passed since rst_n rose and 150 clk
       cycles (3 us) since en rose, low while en is low; start is ignored while it
       is low
   * - fault
     - output
     - high when the last conversion timed out (800 clk cycles (16 us) in the
       coarse mode, 3200 (64 us) in the fine mode); cleared by the next start

3. Operating conditions
-----------------------

The operating conditions are given in the following table.

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply vdd
     - 1.08 to 1.32 V
   * - junction temperature
     - 0 to 100 C
   * - input common mode (vin, vref)
     - 0.25 V
   * - input error Ve
     - -60 to +60 mV
   * - source impedance of vin and vref
     - 20 kohm and 5 kohm (the benches' divider and reference)
   * - clk
     - 50 MHz, 50 % duty
   * - process corners judged
     - tt at 1.2 V, 27 C; ss at 1.08 V, 0 C with wcs passives and HBT; ff at
       1.32 V, 100 C with bcs passives and HBT

4. Electrical characteristics
-----------------------------

The rows of the specification and the project's own rows are given in the
following table, with the worst figure over the corners (tt, ss_cold, ff_hot),
the temperatures that each row names and the mismatch samples. The run is
the sign-off run of section 1 (``signoff run`` on signoff/klaro.toml and on
each drawn block's configuration, all SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 18 20

   * - row
     - limit
     - worst figure
     - where
     - source
   * - drift_p50, spread of the codes at Ve = +50 mV at 0, 50, 100 C
     - at most 3 counts
     - 2
     - ss_cold
     - extracted
   * - drift_p50_extracted (stretch)
     - at most 1 count
     - 1
     - tt
     - extracted
   * - model_drift (own), model's spread at +50 mV at 0, 25, 50, 75, 100 C
     - at most 3 counts
     - 0.81
     - ss_cold
     - model
   * - offset_trimmed, after the production trim
     - -2 to +2 mV
     - +0.261 mV
     - tt, sample 25 of 30
     - extracted
   * - trim_range, sigma of the untrimmed offset over the half-range
     - at most 0.25
     - 0.080
     - tt, 30 samples
     - extracted
   * - trim_share (own), untrimmed offset over the half-range, every sample
     - -1 to +1
     - +0.250
     - tt, sample 24 of 30
     - extracted
   * - offset_untrimmed, sigma (reported)
     - none
     - 0.325 mV
     - tt, 30 samples
     - extracted
   * - monotonic, smaller of count(0) - count(-60 mV) and count(+50 mV) - count(0)
     - at least 1 count
     - 44
     - ff_hot
     - extracted
   * - model_monotonic, smallest step of the model over +-60 mV in 2 mV steps
     - at least 0
     - 1.09 counts
     - ss_cold
     - model
   * - conversion_time at Ve = 0, 0 and 100 C
     - at most 12 us
     - 10.36 us
     - ss_cold, 100 C
     - extracted
   * - lsb_typical, count(+50 mV) - count(-60 mV)
     - at least 55 counts
     - 101
     - tt
     - extracted
   * - lsb_corners, count(+50 mV) - count(-60 mV)
     - at least 36 counts
     - 95
     - ff_hot
     - extracted
   * - model_agreement, largest model-transistor difference at -60, 0, +50 mV
     - at most 2 counts
     - 0.53
     - tt
     - model and extracted
   * - supply_current, 1.2 V, 27 C
     - at most 200 uA
     - 162.6 uA during a conversion; about 226 uA while waiting for start,
       unmet (signoff/pending)
     - tt
     - extracted (82.6 uA) and the controller's allowance (80 uA); waiting,
       the controller's 143.4 uA from a gate-level power run of main a20457d
   * - bias_loop_pm, 0 and 100 C
     - at least 60 deg
     - 67.2 deg
     - ff_hot, 0 C
     - extracted
   * - bias_startup, 0 and 100 C
     - at most 10 us
     - 0.60 us
     - ss_cold, 100 C
     - extracted
   * - logic_bench, logic_reset
     - 0
     - 0
     - Icarus
     - RTL
   * - flow_violations, flow_setup_slack, flow_hold_slack
     - 0, at least 0 ns, at least 0 ns
     - 0, 8.35 ns, 0.121 ns
     - slow and fast Liberty
     - routed netlist
   * - flow_gate_bench, flow_gate_reset (own)
     - 0
     - 0
     - Icarus
     - routed netlist
   * - flow_logic_current (own), controller during conversions, larger of both modes
     - at most 80 uA
     - 78.9 uA
     - typical Liberty, 1.2 V
     - routed netlist
   * - balance_point (own, drawn core), code_est_0
     - -0.85 to +1.15 counts
     - 0.158
     - tt
     - extracted
   * - wake_code_step (own), first code after en rose against the next one, +50 mV, 100 C
     - at most 1 count
     - 1
     - tt
     - extracted
   * - fine_lsb (own), fine span from ring periods, -20 to +20 mV
     - at least 133 counts
     - 158.83
     - ff_hot
     - extracted
   * - fine_drift (own), fine ratio spread at +20 mV at 0, 50, 100 C
     - at most 3 counts
     - 1.51
     - ss_cold
     - extracted
   * - fine_conversion_time (own), one fine conversion at Ve = 0
     - at most 48 us
     - 40.12 us
     - ss_cold, 100 C
     - extracted
   * - fine_agreement (own), model against a fine conversion at +20 mV
     - at most 4 counts
     - 0.45
     - tt
     - model and extracted
   * - model_fine_monotonic (own), smallest step of the fine model over +-30 mV
     - at least 0
     - 0.23 counts
     - ss_cold
     - model

Each drawn block's own configuration judges its locked row on its
extraction, with the blocks that it does not list as schematic fixtures, or
the core's extraction for the restorers (section 10).

5. Transfer
-----------

The code rises with Ve at about 1.1 counts per mV near zero and compresses
towards the ends of the range, because the pair's current split follows a
square law and the ring frequency grows slower than its current. The following
figure gives the model's transfer at the corner's own temperature, averaged
over the start phase of ring_n, with the transistors' single conversions at
-60, 0 and +50 mV (extracted core).

.. image:: datasheet_transfer.png

The model and the transistors are given side by side in the following table
(model codes averaged over the start phase, transistor codes from one
conversion each, trim code 16).

.. list-table::
   :header-rows: 1

   * - corner
     - model at -60 / 0 / +50 mV
     - transistors at -60 / 0 / +50 mV
     - model span, +50 to -60 mV
   * - tt
     - -53.47 / 0.16 / 46.89
     - -54 / 0 / 47
     - 100.4
   * - ss_cold
     - -56.00 / 0.16 / 49.39
     - -56 / 0 / 50
     - 105.4
   * - ff_hot
     - -51.00 / 0.16 / 44.64
     - -51 / 0 / 44
     - 95.6

The model's smallest step over -60 to +60 mV in 2 mV steps is the
model_monotonic row. At tt the conv bench runs the model's block sessions
beside its whole-circuit conversions, each in a session of its own, and gives
a largest difference of 0.53 counts against the limit of 2
(model_agreement).

6. Temperature behaviour
------------------------

The fixed-number count depends only on the ratio of the two ring frequencies.
The CTAT tail falls from 47.2 uA at 0 C to 22.8 uA at 100 C at tt, about
as fast as the PMOS mobility, so the pair's overdrive, and with it the current
ratio at a given Ve, stays nearly constant. The following table gives the spread of
the code at Ve = +50 mV over temperature. The transistor figure is the conv
bench's spread of single conversions at 0, 50 and 100 C, and its ring-ratio
figure is the spread of 128 (1 - f_n/f_p) from measured ring periods, free of
quantization. The model's figures cover 0, 25, 50, 75 and 100 C.

.. list-table::
   :header-rows: 1

   * - corner
     - transistor codes at 0 / 50 / 100 C
     - transistor ring-ratio spread
     - model codes at 0 / 25 / 50 / 75 / 100 C
     - model spread
   * - tt
     - 47 / 47 / 48
     - 0.47
     - 47.08 / 46.88 / 47.13 / 47.36 / 47.56
     - 0.69
   * - ss_cold
     - 50 / 49 / 48
     - 0.81
     - 49.39 / 48.81 / 48.66 / 48.58 / 48.59
     - 0.81
   * - ff_hot
     - 44 / 45 / 44
     - 0.39
     - 44.64 / 44.72 / 45.03 / 45.00 / 44.64
     - 0.39

The figure below gives the code at +50 mV against temperature, with the model
as lines and the transistors' conversions as points.

The model sees a bias fault. The planted fault square_law_width draws the
beta multiplier's diode in klaro_ref at twice its width, which takes the CTAT
shape out of the tail. The model's drift then reads 4.7 to 5.9 counts over the
three corners, and the model_drift row catches it.

The model also runs the reference's fixed-time algorithm, in which both
counters stop after a fixed window, with the same rings and a tail held at its
27 C value. The window is that of a fixed-number conversion at Ve = 0 and
27 C, so both algorithms have the same gain there. The following table sets
both beside the reference's Table 1, which gives the bin that each reaches
over 0 to 100 C and a 120 mV span ("A Novel Technique for Improving
Temperature Independence of Ring-ADCs", section 6).

.. list-table::
   :header-rows: 1

   * - algorithm and tail
     - code change at +50 mV, 0 to 100 C, tt
     - ss_cold
     - ff_hot
   * - fixed number, CTAT tail (KLARO)
     - 0.69
     - 0.81
     - 0.39
   * - fixed number, tail held at 27 C
     - 14.4
     - 14.3
     - 13.7
   * - fixed time, tail held at 27 C
     - 17.9
     - 18.0
     - 17.0

The reference reports a 2 mV bin over 0 to 100 C for its fixed-number
converter with a CTAT tail and a 16 mV bin for the fixed-time converter with a
conventional bias, both over a 120 mV span, in a 0.35 um process. KLARO's
model gives the same ordering in this kit. Either algorithm alone leaves more
than 13 counts, about 12 mV at the gain of about 1.1 counts per mV, and only their
combination holds the code within one count. The flat-tail case is also the
model's own test of finding R15 (tests/test_model.py).

.. image:: datasheet_drift.png

7. Offset and production trim
-----------------------------

The input offset is defined as the Ve at which the two ring frequencies are
equal, so that ring mismatch is included. The trim DAC steers 31 unit
currents, mirrored from vbp so that they track the tail over temperature,
between the two rails. Trim code c puts c units on rail_p and 31 - c on
rail_n, so one code step moves 0.248 to 0.272 mV at the input and the range is
15.5 steps either side of the code-15.5 midpoint (about 4.1 mV).

The production trim reads several conversions at Ve = 0 at three trim codes
(8 at each of 8, 16 and 24), fits the mean code against the trim code, and
picks the code whose fitted code is closest to zero (``trim/klaro_trim.py``).
The trim bench makes those tester counts from short ring-frequency runs of
each mismatch sample through the counting model, runs the script, and measures
the residual offset at the chosen code. The following table gives its figures
over 30 mismatch samples at tt, 27 C, on the extracted core.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - trim step (model bench, three corners)
     - 0.248 to 0.272 mV
   * - untrimmed offset, sigma
     - 0.325 mV
   * - untrimmed offset, range
     - -0.433 to +1.011 mV
   * - offset after the trim, range
     - -0.225 to +0.261 mV
   * - chosen trim codes
     - 13 to 19
   * - untrimmed share of the half-range, sigma
     - 0.080

Every offset figure of this section comes from the extracted core as the fold
writes it, each device as m equal fingers, and the kit then draws one width
and threshold error for all m. The same 30 samples on the same netlist with
whole devices (ng fingers) gave an untrimmed sigma of 0.321 mV against
0.328 mV in the m form (doc/closing.rst, section 7, schematic bias), so the
figures here bound the ng form,
and fingers with independent errors, from above by about 2 %. The figure
below gives every sample's offset before and after the trim, with the limit
of +-2 mV.

.. image:: datasheet_offsets.png

8. Noise
--------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the code noise is an estimate from .noise runs of the model
bench at the corner's own temperature. Two terms are estimated.

* The input-referred noise of the pair and its source impedances, from a
  .noise run of the whole front end with the rings at rest (input vin,
  output the rail difference). A conversion averages Ve over its window T, so
  the density is weighted by sinc^2(pi f T) and integrated from 1 Hz. Slower
  flicker noise is part of the offset.
* Ring jitter, from a .noise run of one ring stage (the core's own devices)
  at its trip point carrying the ring's branch current. A white current noise
  S_i gives each stage delay t_d a variance of (S_i / 2) t_d / I^2, and the
  10 x 128 stage delays of a window and the two rings add.

The following table gives both terms and their sum in counts at Ve = 0.

.. list-table::
   :header-rows: 1

   * - corner
     - input noise over one window (uV rms)
     - as counts
     - ring jitter (counts rms)
     - code noise (counts rms)
   * - tt
     - 21.3
     - 0.024
     - 0.009
     - 0.026
   * - ss_cold
     - 25.2
     - 0.031
     - 0.008
     - 0.032
   * - ff_hot
     - 20.4
     - 0.022
     - 0.011
     - 0.024

The window is 6.3 us at tt. Flicker noise dominates the input term, and the
20 kohm source impedance of vin adds 18 nV per root hertz of white noise.

Both terms are far below the quantization of one conversion. The one
remaining start phase spreads the code of a fixed input over at most 1 count,
about 0.29 counts rms, and the production trim averages eight conversions for
each code.

9. Timing of a conversion
-------------------------

A conversion runs as given in the following table.

.. list-table::
   :header-rows: 1

   * - step
     - duration
   * - ready rises after rst_n rose (power-on wait, counted with en low too)
     - 500 clk cycles (10 us)
   * - ready rises after en rose (bias wake-up), whichever of the two waits ends later
     - 150 clk cycles (3 us)
   * - start accepted, busy rises
     - next clk edge
   * - busy reaches the ring_p domain, counter_p starts
     - two ring_p cycles
   * - counter_p's start reaches ring_n, counter_n starts with its preset of 2
     - two ring_n cycles
   * - the faster counter reaches m (128 coarse, 512 fine)
     - m cycles of the faster ring
   * - the OR of both counters' bit 7 (coarse) or bit 9 (fine) stops both
     - two cycles of each ring
   * - both stopped levels reach clk, code is latched and valid pulses
     - 100 to 180 ns (two ticks of the gated synchroniser clock)
   * - the ring domains are cleared and read back, busy falls
     - a few clk cycles

The conversion time, from the start pulse to valid, is longest at the balance
point (Ve = 0), where both rings run at half the tail current, and at 100 C,
where the CTAT tail is lowest. The following table gives the conv bench's
conversions at Ve = 0 at both temperature ends.

.. list-table::
   :header-rows: 1

   * - corner
     - 0 C
     - 100 C
   * - tt
     - 5.72 us
     - 9.00 us
   * - ss_cold
     - 6.76 us
     - 10.36 us
   * - ff_hot
     - 4.84 us
     - 7.32 us

The bias and both rings are off while en is low, but the controller's clk
domain keeps running, so dropping en saves only the analog blocks' current.
ready returns 150 clk cycles (3 us) after en rises, once the 500-cycle
power-on wait after rst_n is over. The bias settles within 0.53 us of en at
every corner (bias_startup), so a buck controller can drop en between
conversions and raise it 3 us before the next start. Every whole-circuit bench
wakes this way, with en raised 3 us before its first start. The conv bench's
session at +50 mV and 100 C then starts a second conversion as soon as busy
falls, and the wake_code_step row holds the two codes within 1 count of each
other. They read 48 and 47 at tt, 48 and 48 at ss_cold and 44 and 44 at
ff_hot. Outside CI, a 10 us supply ramp with en tied to the supply gave 47 and
47 at tt and 49 and 48 at ss, 1.08 V, 100 C (doc/crossings.rst, section 1.4,
schematic).

A conversion whose rings stop (en low, a broken ring) ends through the
watchdog after 800 clk cycles (16 us) in the coarse mode and 3200 (64 us) in
the fine mode, with fault high and no valid. en or rst_n low
clears the ring domains at once and aborts a conversion without valid.

10. Layout
----------

All four analog blocks are drawn, each by a short gdstk script of its own in
``layout/`` that places the kit's PCells and wires them. The kit's KLayout
deck finds no error in any of them, signoff matches each layout against its
schematic, and every bench of the whole circuit simulates the four extracted
netlists, each folded back into the schematic's devices with every wiring
capacitor kept. The estimated wire loads between the blocks stay in the top
level, which is not drawn. The following table gives the blocks as drawn, in
the run of section 1.

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - area (um2)
     - wiring (fF)
     - matching
   * - klaro_core
     - 185.3 x 59.0
     - 10923
     - 488
     - pair in common centroid with end dummies, tail in line with its own
       dummies, trim units spread about the array's centre inside a dummy
       ring, rings as mirror images
   * - klaro_ref
     - 74.1 x 21.5
     - 1593
     - 209
     - R_A's four segments and R_B in one rppd array with a dummy at each end;
       k_B group on one axis between two dummies; k_A group in one row,
       mirrored about its centre, between two dummies; npn13G2 from the kit's
       cell inside a ring of substrate taps
   * - klaro_amp
     - 53.0 x 51.2
     - 2715
     - 73
     - input pair in one row as ABBA with end dummies, mirror load and tail
       pair side by side, the 3.8 pF cap_cmim over all devices
   * - klaro_restore (used twice)
     - 8.7 x 9.1
     - 79
     - 6.9
     - the two DCVS halves as mirror images with equal cross-coupling wires

The macro's analog area, the sum of the blocks with the restorer counted
twice, is 15389 um2 before the wiring between blocks. The figure below
shows the four blocks at one scale.

.. image:: klaro_layout.png

The fold writes each device as m equal fingers of its drawn finger width,
with its drawn junctions and pre_layout=0, so that it agrees with signoff's
own extraction within 0.02 % in ring frequency (doc/closing.rst, section 5).
Each resistor, capacitor and bipolar transistor is placed by its nets under
its schematic name with its drawn values. Two devices are drawn with more
fingers than their schematic lines give: the amplifier's input devices, each
as two fingers of 1 um for the common centroid. A schematic run with the pair
written as two fingers lowered the amplifier tail's V_DS margin by up to 7 mV
at ss and moved the loop's phase margin by less than 0.1 deg. The bias's
three k_A sources keep the schematic's two fingers, drawn as separate cells
mirrored about the row's centre. The layout slows both rings by 1.9 % against the schematic and
moves the balance point by 0.005 count (doc/closing.rst, section 5).

Each drawn block has a configuration of its own with its locked row, run on
its extraction with the other blocks as fixtures. The following table gives
those rows in the same CI run.

.. list-table::
   :header-rows: 1

   * - configuration
     - row
     - limit
     - worst
     - where
   * - klaro_core
     - lsb_typical, lsb_corners (rings.span_counts)
     - at least 55 (tt), 36
     - 95.96
     - ff_hot
   * - klaro_core
     - balance_point (own, rings.code_est_0)
     - -0.85 to +1.15 counts
     - 0.150 to 0.158
     - all corners
   * - klaro_ref
     - bias_startup, 0 and 100 C (klaro_amp's schematic as fixture)
     - at most 10 us
     - 0.61 us
     - ss_cold, 100 C
   * - klaro_amp
     - bias_loop_pm, 0 and 100 C (klaro_ref's schematic as fixture)
     - at least 60 deg
     - 69.9 deg
     - ff_hot, 0 C
   * - klaro_restore
     - lsb_corners at the drawn restorers' outputs (core extracted)
     - at least 36
     - 95.88
     - ff_hot

The planted layout fault, node p3 of ring_p routed round the core, moves
code_est_0 outside its row and is caught. The two circuit faults patch the
schematic and the layout script together and are caught on the extracted
blocks: the amplifier's compensation at a tenth of its area on bias_loop_pm,
and the beta multiplier's diode at twice its width on model_drift.

Two checks are not run on any block. signoff runs no antenna rules on a drawn
block, and the extraction holds capacitance only, so the wire resistance of
the rails, ring nodes, bias lines and resistor heads is not simulated.

11. Controller implementation
-----------------------------

klaro_ctrl goes through the kit's stock OpenROAD flow (ihp-sg13g2 platform)
by ``flow/run.sh``, with its constraints in ``flow/klaro_ctrl.sdc``. clk has a
20 ns period, and clk_p and clk_n are clocks of their own at 12.5 ns, more than
twice the fastest ring at any corner and input. The three clocks are
asynchronous groups, and every crossing is a two-stage synchroniser or the
code bus, which clk reads only after both stopped levels are synchronised.
While the rings count, three of the kit's integrated clock gates run the
clk domain's synchronisers on every fourth clk cycle, its sequencer on every
sixteenth and its code register only at the end, because every flop of this
library costs about 64 fJ a clk cycle at its clock pin (doc/failures.rst, note
1.28). The three-stage en synchroniser and a two-bit prescaler stay on clk. The flow bench (``tb/flow.py``) gives the figures in the
following table, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5 % derate.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - router violations and KLayout DRC markers
     - 0
   * - worst setup slack, slow / fast corner
     - 8.35 / 10.36 ns
   * - worst hold slack, slow / fast corner
     - 0.316 / 0.121 ns
   * - testbench and reset test on the routed netlist (Icarus, kit cell models)
     - 0 failures, 0 unknown outputs
   * - supply current during conversions, typical, 1.2 V (rings at 22 MHz, clk at 50 MHz), coarse / fine mode
     - 78.9 / 77.9 uA
   * - cells (standard cells without fill), of them flip-flops and clock gates
     - 485, 71 and 3
   * - cell area, die
     - 7715 um2 in a core of 11583 um2 (67 % used), die 150 x 150 um

The current comes from OpenROAD's power report with the activities of a VCD
of ten back-to-back conversions of the routed netlist in Icarus, once in each
mode, and the row takes the larger. Both ring counters are 10 bits wide for
the fine mode, and their two upper bits raised the current from 73.9 uA, so
the allowance is met with 1.1 uA to spare. Both Liberty
corners are timed with the one parasitic extraction of the routed design
(6_final.spef), because the ihp-sg13g2 platform gives a single set of RC
rules and no RC corners.

The kit's KLayout deck runs on the final GDS with its extra and antenna
rules. Its density rules are left out, because a block of 150 um with no
Activ fill can't meet them, and density is judged on the whole chip after its
own fill. The conv bench adds an allowance of 80 uA for the
controller to the analog blocks' current, because the controller runs in
Icarus and draws nothing in the transistor runs. The project's row
flow_logic_current holds the flow's figure at or below that allowance.

12. Fine window mode
--------------------

With fine high at an accepted start, the controller stops both counters when
the first reaches 512 instead of 128. Everything else is the coarse
conversion: the same rings, bias, preset, stop latency and one-count
correction, and the same 8-bit code, saturated at -128 and +127. The code is
about 512 (1 - f_slow/f_fast) with the sign of the faster ring, four times the
coarse code of the same ring ratio, so a count stands for about 0.24 mV at tt
and the code saturates a little beyond +-30 mV. The controller takes fine at
the accepted start and holds it until busy falls, so a change of fine while
busy takes effect at the next start. A buck controller can convert in the
fine mode near regulation, where the coarse mode's 0.9 mV per count limits
the output's DC accuracy, and in the coarse mode during transients.

The fine rows are given in the following table with their figures at each
corner, from the run of section 1.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 12 12 14

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - fine_lsb, 512 (1 - f_slow/f_fast) at +20 mV less that at -20 mV
     - at least 133 counts
     - 167.78
     - 178.05
     - 158.83
     - extracted
   * - fine_drift, spread of 512 (1 - f_n/f_p) at +20 mV at 0, 50, 100 C
     - at most 3 counts
     - 1.06
     - 1.51
     - 0.84
     - extracted
   * - fine_conversion_time, one fine conversion at Ve = 0, 100 C
     - at most 48 us
     -
     - 40.12 us
     -
     - extracted
   * - fine_agreement, model against one fine conversion at +20 mV
     - at most 4 counts
     - 0.45
     -
     -
     - model and extracted
   * - model_fine_monotonic, smallest step over +-30 mV in 0.5 mV steps
     - at least 0
     - 1.72
     - 0.23
     - 1.61
     - model

The span over 40 mV gives 0.238 mV per count at tt, 0.225 mV at ss_cold and
0.252 mV at ff_hot. Outside the locked corners, at ss transistors with bcs
passives, 1.08 V and 100 C, the fine drift reads 2.94 counts, within 2 % of
its limit of 3 (doc/crossings.rst, section 1.6, extracted). Every other fine
figure at the crossings keeps at least 5 % from its limit. The smallest step of the model at ss_cold, 0.23 count,
is its last one, from +29.5 to +30 mV, where the mean code meets +127.

The figure below gives the model's fine transfer at the three corners, with
the ring-period ratios of the fine bench at -20 and +20 mV and the conv
bench's whole-circuit fine conversion at +20 mV and tt, which read 84 against
the model's 84.45.

.. image:: datasheet_fine.png

The fine window, the inputs at which the model's fine code reaches -128 and
+127 on a 0.5 mV grid, is given in the following table with the model's fine
code noise, estimated as in section 8 over the fine window.

.. list-table::
   :header-rows: 1

   * - corner
     - window (mV)
     - gain over -20 to +20 mV (counts per mV)
     - code noise (counts rms)
   * - tt
     - -32.5 to +32.0
     - 4.19
     - 0.088
   * - ss_cold
     - -30.5 to +30.0
     - 4.45
     - 0.111
   * - ff_hot
     - -34.5 to +33.5
     - 3.97
     - 0.079

The noise stays far below one fine count, and the start phase spreads the
code of a fixed input over at most 1 count as in the coarse mode.

A fine conversion takes about four coarse windows. At Ve = 0 it took
40.12 us at ss_cold and 100 C (fine_timing bench), and a fine conversion at
+10 mV took 23.56 us at tt and 27 C (doc/closing.rst, section 6). The fine
watchdog is 3200 clk cycles (64 us), above the slowest fine conversion. The
controller draws 78.9 uA in the coarse mode and 77.9 uA in the fine mode
during back-to-back conversions (flow bench, typical Liberty corner), within
the conv bench's 80 uA allowance.
