.. ============================================================================
.. design_review.rst  KLARO design review findings and their tests
.. ============================================================================

KLARO design review
===================

1. Findings
-----------

The plan in the KLARO architecture was reviewed before design by readers who
had no part in it, each hunting one kind of failure, and later by a second
reading of the plan alone. Every finding below was worked as a concrete case
against the plan. The table gives the failing case, its severity, the fix that
was built, and the test or run that covers it. Status "done" means the test or
run exists and was run in this repository.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A one-clk start pulse fed to synchronisers clocked by rings of 50 to
       140 ns is missed, so a counter never starts and busy hangs. Code latched
       from clk can catch a carry half done.
     - high
     - The busy level crosses into the ring domains. Each ring domain returns
       a stopped level, and code is latched only after both are synchronised
       into clk.
     - logic bench, 1000 starts at 7 and 21 MHz in both orders (done)
   * - R2
     - With a CTAT tail the slowest rings are hot. At ss, 1.08 V, 100 C the
       conversion took 13 to 15 us, and the latency was 131 cycles where 134
       are needed.
     - high
     - Ring frequency at Ve = 0 of at least 11.5 MHz at 100 C at every corner,
       about 22 MHz typical, and 134 ring cycles plus 4 clk in the budget.
     - conv bench's conversions at the balance point at 0 and 100 C at every
       corner (done)
   * - R3
     - The VBE at the bias amplifier's input is 0.58 to 0.61 V at 100 C, so
       an NMOS-input amplifier's tail leaves saturation at ss, 1.08 V, 100 C.
     - medium
     - Long input devices near weak inversion. The loop bench prints the tail
       margin.
     - loop bench by double injection, pm_deg and tail_margin_mv at 0 and
       100 C (done)
   * - R4
     - Branch-current balance leaves out ring mismatch, so the untrimmed sigma
       and the residual after trim are misjudged.
     - medium
     - Untrimmed and residual offsets are taken at ring-frequency balance.
       The pair's share is printed apart.
     - trim bench, 30 samples (done)
   * - R5
     - Two unknown start phases move a code by up to 2 counts at one input,
       and the drift reached 4 counts at ff_hot.
     - high
     - Counter_n starts after counter_p, so one random phase remains and the
       spread is at most 1 count away from balance.
     - logic bench at ratios 0.45, 0.7 and 2.2; conv bench prints
       ratio_change_counts (done)
   * - R6
     - A winner stopped at its own MSB and a loser stopped through a
       synchroniser count unequal extra cycles, which can give the wrong sign
       near Ve = 0.
     - medium
     - The OR of both MSBs stops both counters through identical two-stage
       synchronisers.
     - logic bench at ratios 1 +- 0.005 and 0.42; conv at every corner (done)
   * - R7
     - At Ve = -60 mV the fast rail must keep the pair saturated while the
       slow rail, 40 to 50 mV lower, must still drive the restorer.
     - medium
     - Ring and restorer devices use long channels with a lower V_T than the
       pair. The window is shown from the project's V_T against L table.
     - core_dc run at ss_cold and ff_hot (done)
   * - R8
     - en low mid-conversion hangs busy, and a start right after en converts
       with a half-settled tail.
     - medium
     - ready after 500 clk, abort on en or rst_n, 16 us watchdog with fault.
     - logic bench cases (done); abort deck, a transistor run with en
       dropped mid-conversion (done, run by hand at tt)
   * - R9
     - A settling time measured from the end of a slow ramp is negative when
       the bias settled earlier, and meets a lone max only by its sign.
     - high
     - settle_us counts from supply or en settled to the last exit from the
       1 % band, and is 0 when already inside.
     - unit tests of the settling measurement (done)
   * - R10
     - The CPU budget left out start-up runs, the agree bench, the model and
       the planted faults.
     - medium
     - Budget of 200 core-minutes including faults. Faults aim at short
       benches.
     - CPU time of each bench in the README (done)
   * - R11
     - The bias leaves a bow of about 1.6 counts with its extreme near 50 C,
       which a drift bench at 0 and 100 C alone cannot see.
     - high
     - Drift is the spread of the codes at 0, 50 and 100 C.
     - conv bench's conversions at +50 mV at 0, 50 and 100 C at every corner
       (done)
   * - R12
     - A 4 uA steering DAC gave a 0.78 mV step and a +-12 mV range, and a
       single-conversion trim could land a code off.
     - low
     - DAC of 1 uA in 31 units (0.26 mV step, +-4 mV range, doc/closing.rst
       section 2), and the production trim averages several conversions for
       each code.
     - trim bench code and residual per sample; trim script tests with
       quantized counts (done)
   * - R13
     - The trim bench, core_dc and ratio_temp probe the pair devices by name,
       and the flat extraction renames every device, so all three would stop
       once the layout is signed off.
     - high
     - The project signs off on its own extracted netlist, folded back into
       the schematic's devices by terminal nets with their names, widths and
       finger counts (layout/fold_extracted.py).
     - trim, core_dc and ratio_temp run once on the extracted core at tt
       (doc/closing.rst section 4); signoff's match of the folded netlist;
       fold unit tests (done)
   * - R14
     - One device per gate stripe nearly triples the device count and takes
       the whole-circuit benches past the CPU budget.
     - high
     - The folded netlist keeps the schematic's device count. One extracted
       conversion is timed, and CPU is taken from the processes.
     - timed extracted conversion (doc/closing.rst section 4); cpu_s printed
       by every bench and summed by doc/bench_cpu.py (done)
   * - R15
     - A model whose pair split and ring f(I) come from one temperature shows
       no drift for any bias, so it cannot see a bias fault.
     - medium
     - Pair split and f(I) from the running rings at four temperatures,
       interpolated between them.
     - test_flat_tail_drifts_several_counts in tests/test_model.py (14.4
       counts at tt); model.drift_counts beside drift.ratio_change_counts
   * - R16
     - A constant ring asymmetry cancels in span_counts and in a sigma, so no
       locked row sees it.
     - medium
     - The core configuration bounds rings.code_est_0 near the schematic's
       value (balance_point), and trim_share holds every sample's untrimmed
       offset inside the trim range.
     - rings bench at three corners; planted ring_detour fault caught by
       balance_point; trim bench, 30 samples (done)
   * - R17
     - Removing the top level's estimated wire loads once the core is drawn
       would drop wiring between blocks that stays undrawn.
     - low
     - Every load in ip/klaro.spice runs between blocks (bias line, macro pins
       to the pair, ring taps to the restorers, clocks to the counters, and
       the nets between klaro_ref and klaro_amp), so all stay. The core's own
       wiring comes from its extraction.
     - ip/klaro.spice read against the extracted core's nets (done)
   * - R18
     - The folded extraction kept the kit's pre-layout allowance for overlap,
       fringe and junction capacitance on top of the extracted wiring, so
       ring_p ran at 20.31 MHz on the folded netlist against 21.08 MHz on
       signoff's own extraction at tt and Ve = 0.
     - high
     - Each folded device carries the as, ad, ps and pd of its stripes,
       summed with drain and source in the schematic's orientation, and
       pre_layout=0.
     - unit tests of the fold on two known stripes in both orders and with
       a missing junction; rings bench at tt on both netlists,
       doc/closing.rst section 5 (done)
   * - R19
     - The 100 C whole-circuit logs printed "Too many iterations without
       convergence" at their first stop, and the log check passed a line of
       unknown cause.
     - medium
     - The line is the operating point's rescued Newton message, printed at
       the first pause. The log check accepts it only between a met stop and
       its "simulation interrupted" line (doc/failures.rst, note 1.32).
     - timing at tt and 100 C with the stop, with it moved and without it;
       log check tests at a stop and elsewhere (done)
   * - R20
     - CI took 29.5 minutes and 170 core-minutes, about 85 minutes on 2
       cores, with no room for the fine mode.
     - high
     - rst_n is released first and en rises 3 us before the first start, so
       the rings run only for the wake and the conversions. The conv bench
       runs its conversions side by side, and conversions in one session
       start when busy falls.
     - timed ``.ci/run`` on a clean clone with an empty HOME and the bench
       CPU table in the README (done)
   * - R21
     - The figures at the corner crossings came from sizes before the 1 uA
       trim DAC, the amplifier's own block and reltol 1e-4.
     - medium
     - ``make crossings`` on the final sizes, folded extraction and
       controller.
     - doc/crossings.rst, final table (done, outside CI)
   * - R22
     - The datasheet did not say that antenna rules are not run on the core
       and that wire resistance is not extracted.
     - low
     - The datasheet's layout section states both.
     - doc/datasheet.rst, section 10 (done)
   * - R23
     - Once klaro_ref and klaro_amp have layout keys, circuit faults that
       patch only their schematics no longer reach the simulation.
     - high
     - A circuit fault in a drawn block patches the layout script too and
       rebuilds with ``make extract``.
     - faults small_compensation (caught on bias_loop_pm) and
       square_law_width (caught on model_drift) in the CI run of main
       3ebe4b0, each patching the schematic and the layout script (done)
   * - R24
     - The fine mode's whole-circuit conversions and the drawn bias add about
       36 core-minutes to a run of about 140.
     - medium
     - One whole-circuit fine conversion a session, the fine span from ring
       periods, and the wake_code_step conversion in the conv bench's
       session at +50 mV and 100 C.
     - wake_code_step row in CI (done); fine bench from ring periods, one
       fine conversion in its own session in the fine_timing and conv
       benches, and the CI run's CPU time in the README, last for main
       339f303 with every analog block drawn (done; the budget is met, R31)
   * - R25
     - With en following a 10 us supply ramp, a ready 150 cycles after rst_n
       and en could come before the bias settles.
     - medium
     - Two waits before ready: 500 clk cycles after rst_n rises, counted with
       en low too, and 150 after en rises, whichever ends later.
     - logic bench cases R8a to R8f; whole circuit with the 10 us ramp and
       en tied to the supply, doc/crossings.rst (done, the ramp outside CI)
   * - R26
     - The inline '$' notes of ip/klaro_ref.spice and ip/klaro_amp.spice would
       be read as names by the layout-versus-schematic reader.
     - low
     - Notes above the device lines before those blocks are drawn.
     - lvs of signoff/klaro_ref.toml and signoff/klaro_amp.toml in the CI run
       of main 3ebe4b0, and both fault patches regenerated against the moved
       lines (done)
   * - R27
     - The flow bench times both Liberty corners with one nominal RC
       extraction, and the datasheet did not say so.
     - low
     - The datasheet's controller section states it. The ihp-sg13g2 platform
       gives one set of RC rules and no RC corners.
     - doc/datasheet.rst, section 11 (done)
   * - R28
     - Clean-clone runs of the same work took 142.6 to 165.6 core-minutes, so
       the old budget of 175 left no margin for the fine mode and the drawn
       blocks. The simulator tolerance had never been studied for accuracy.
     - medium
     - The budget is 200 core-minutes (architecture section 5), every run
       records its bench CPU table, and the configurations take the loosest
       reltol that a study of coarse and fine conversions at tt and ss_cold,
       100 C accepts.
     - tolerance study in doc/closing.rst, section 6 (done, reltol stays
       1e-4 for coarse sessions, 3e-4 for the fine ones); bench CPU tables of
       main 3853e3c, 3ebe4b0 and 339f303 in the README (done); the budget
       is met with all four blocks drawn (R31)
   * - R29
     - The fold writes each device as m fingers and the kit draws one width
       error for all m, and the rise of the untrimmed sigma from 0.251 to
       0.328 mV was not split between that and the new draw of each sample.
     - low
     - The trim bench runs once outside CI on the schematic and on the folded
       core, and the datasheet states which form each offset figure uses.
     - trim bench, 30 samples on the m and ng forms of one folded netlist,
       doc/closing.rst, section 7: sigma 0.328 and 0.321 mV, so the rise came
       from the new draws; the datasheet's offset section names the m form
       (done, outside CI)
   * - R30
     - ``make sweep`` runs the conv bench's three conversions one after
       another in one ngspice session and prints nothing for minutes.
     - low
     - The conv bench runs its three conversions side by side, one session
       each, and prints each code as it ends.
     - tb/conv.py with three sessions side by side and its tests;
       ``make sweep`` timed on a fresh clone with an empty HOME, in the
       README (done)
   * - R31
     - About 7.2 of 8 cores are kept busy, so 200 core-minutes take about
       28 minutes and a 25-minute limit cannot hold with them. The three new
       configurations would crowd the whole circuit's run.
     - high
     - 28 minutes of wall time with 200 core-minutes on 8 cores; the short
       configurations run with klaro_core's small job count.
     - timed ``.ci/run`` of main f25bc5d, 26.7 minutes and 180.0
       core-minutes; with all four blocks drawn, five timed runs of 28.8 to
       30.7 minutes and 192.7 to 228.7 core-minutes (doc/failures.rst, note
       1.41), then main 339f303 and 4dfbad9, where benches share their
       common sessions, 24.3 minutes and 168.6 core-minutes and 22.3 minutes
       and 155.8 core-minutes (done)
   * - R32
     - Benches probe klaro_amp, klaro_ref and the restorers by device name,
       which signoff's own extraction renumbers.
     - medium
     - Every drawn block whose devices a bench probes by name is folded.
     - all four blocks folded, with a unit test of the fold for each passive
       kind (tests/test_fold.py); loop, core_dc, ref_temp and the model bench
       on the folded blocks (done)
   * - R33
     - tb/crossings.py builds decks from cells.spice and inlines each deck's
       includes, so a deck that includes a fixture would define it twice.
     - medium
     - A fixture enters a deck once, and a driver that builds decks defines
       no cell twice.
     - tests/test_conversion.py: a fixture that is a cell enters once, and a
       cell defined twice fails; tests/test_crossings.py: the crossings'
       cells each defined once (done)
   * - R34
     - A block's layout key that lands before its fault's layout patch and
       rebuild repeats R23.
     - medium
     - Each block's key lands in the same commit as its fault's layout patch
       and rebuild.
     - klaro_amp's key landed with small_compensation's layout patch (main
       cfa566f) and klaro_ref's with square_law_width's (main 9f61859);
       ``signoff run signoff/klaro.toml --only faults`` on 9f61859 (done)
   * - R35
     - R29's comparison with the same 30 seeds on two netlists does not give
       the same draws, because the kit draws mismatch per instance in
       netlist order.
     - low
     - Compare the fold's m and ng forms on one netlist in the same line
       order, and the bias on its schematic in both.
     - doc/closing.rst, section 7, with R29 (done, outside CI)
   * - R36
     - tb/spice_run.py let the benches of one sign-off run share ngspice
       sessions through a store in the run's folder, and raised the fine
       sessions' priority. A figure that signoff judged came from another
       bench's run (15 sessions in a20457d), because the locked rows named
       five benches that simulated the same decks.
     - high
     - The locked rows name conv.count_change, conv.time_us, conv.idd_ua and
       conv.count_error. One conv bench runs every coarse conversion that a
       corner needs once, and the store, the waiting and the priority change
       are removed.
     - tests/test_conv.py (the session list at each corner, the slower end
       in both orders, a garbled session log), tests/test_spice_run.py (the
       bounded pool and a failed session); ``.ci/run`` on a clean clone,
       README section 6 (done)
   * - R37
     - With en low and clk running, the controller's sample and state clocks
       tick on every clk cycle, and gating all but the en synchroniser would
       stop the 500-cycle power-on wait.
     - high
     - The clk domain is gated after the power-on wait while en is low,
       except what must see en rise, with a standby row from the flow's
       power report and a leakage row on the extracted macro.
     - open: not built (the parked controller, signoff/pending)
   * - R38
     - Six generated kit cell names repeat across the four blocks' GDS files
       for different geometries, so a merged macro library holds one of each.
     - high
     - Every generated cell carries its block's name, and the macro script
       stops on a name that two inputs define differently.
     - open: not built (the hard macro, signoff/pending)
   * - R39
     - A top level shared by simulation and LVS carries 13 wire-load
       capacitors that nothing draws, and a clk_p and clk_n swap written
       twice would pass LVS.
     - high
     - One subcircuit of the five block instances is shared, and a unit test
       compares the controller's port maps of both top levels.
     - open: not built (the hard macro, signoff/pending)
   * - R40
     - A conv bench with the model's block sessions at every corner and a
       separate agree bench would cost about 11 core-minutes more than
       a20457d, and pools that default to the core count would start 24
       sessions under signoff's 16 slots.
     - medium
     - The model comparison and the fine agreement run in conv at tt only,
       the agree bench is removed, and KLARO_JOBS and signoff's job counts in
       ``.ci/run`` keep about one session a core.
     - per-bench CPU table of the clean-clone run, README section 6 (done)
   * - R41
     - A LEF that obstructs only drawn metal lets the chip's router and fill
       reach the matched core.
     - medium
     - The LEF obstructs every routing layer over the analog blocks and the
       controller except the supply straps, and the macro draws the no-fill
       layers over the analog blocks.
     - open: not built (the hard macro, signoff/pending)
   * - R42
     - Waiting for start, the controller draws 143.4 uA (gate-level power
       run of main a20457d), so KLARO draws about 226 uA against the
       specification's 200 uA in a state that no bench covers.
     - high
     - The controller gates every clk-domain flop that need not see start,
       en or the waits while no conversion runs, and flow_logic_current
       takes the larger of the converting and waiting states.
     - open: listed as supply_waiting in signoff/pending
   * - D1
     - A start soon after valid finds busy low for only 20 to 40 ns, shorter
       than a ring_p period, so the counters keep their old values and the
       old code returns. A time-out leaves partial counts the same way.
     - high
     - At valid or time-out a clk-domain flop clears every ring-domain flop.
       busy stays high and start is ignored until both synchronised stopped
       levels read low.
     - logic bench, start right after valid and right after a time-out (done)
   * - D2
     - Counter_n starts about two of its own edges late, a fixed offset of
       about 1 mV that the trim must cancel and that the trim-range row,
       a sigma, cannot see.
     - medium
     - Counter_n is preset to the two edges lost in its start synchroniser.
     - logic bench, mean code at ratio 1 within 0.5 count of 0 (done)
   * - D3
     - The tail's temperature slope depends on beta times R. The locked
       corners pair slow transistors with high resistors, which nearly
       cancels, so slow transistors with low resistors are not seen.
     - medium
     - Drift and timing are run once at ss with bcs passives and at ff with
       wcs passives before the corners count as closed.
     - ``make crossings`` at ss with bcs and ff with wcs passives (done,
       outside CI)
   * - D4
     - The extracted-layout drift row reads the schematic drift figure, and no
       configuration checks the drawn core.
     - medium
     - A configuration of kind analog for klaro_core with DRC, LVS and
       extraction. The extracted row is judged only from a drift run on the
       extracted core.
     - signoff/klaro_core.toml; klaro_core's layout and extracted keys in
       signoff/klaro.toml (done)

2. Review of the clock-gated controller
---------------------------------------

The flow's power report put klaro_ctrl at 191.5 uA, so its clk domain was
clock gated (doc/failures.rst, note 1.28). The changed RTL was then read by a
reviewer who had no part in the change, with the pins table, the controller
section of the architecture and findings R1, R5, R6 and R8, and each case was
worked in Icarus against the previous RTL. The following table gives the
faults that were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - The en synchroniser sat on the gated sample clock, which ticks on every
       fourth clk cycle while the rings count. An en low of one to three
       cycles between two ticks was missed, so the conversion ended with valid
       on a tail that had been switched off, and ready stayed high. Of 16
       one-cycle pulses, 12 were missed.
     - medium
     - The en synchroniser is clocked by clk again (two flops, about 5 uA).
     - logic bench, one-cycle en pulse at 16 offsets during counting, which
       fails on the previous RTL (done)
   * - C2
     - ring_clear clears both counters at the clk edge that loads code
       through the subtractor, and code's clock sits one gate deeper. OpenSTA
       leaves clear arcs out by default, so this hold path was never timed.
       With the arcs on it met by 0.34 ns at the fast corner.
     - low
     - The flow bench times the clear arcs (sta_preset_clear_arcs_enabled).
     - flow bench, hold_slack_ns at both corners (done)
   * - C3
     - The supply budget still held 20 uA for the controller, and the
       conversion time was not run again after the change, which adds 3 to 6
       clk cycles from the last ring edge to valid.
     - low
     - The conv bench adds 80 uA for the controller to the supply current,
       held by the flow_logic_current row, and converts at the balance point
       at 0 and 100 C in every sign-off.
     - conv and flow benches in CI (done)

The reviewer also checked, and found sound, starts at every offset after a
start, valid width and code stability, codes against the previous RTL over 600
conversions, rst_n release at 40 phases, the watchdog at exactly 800 cycles,
the gate enables, the AND/OR stopped-level mux, the behavioural gate model
against sg13g2_lgcp_1 and the clock-gating checks of OpenSTA.
