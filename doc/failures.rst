.. ============================================================================
.. failures.rst  KLARO design failures, causes and fixes
.. ============================================================================

KLARO design failures
=====================

1. Notes
--------

Each design failure met while building KLARO is kept here as what was seen,
its cause and its fix. Figures are from the schematic unless stated.

1.1 Wide PMOS with one finger carries almost no current
    *Seen:* the 80 um tail replica with one finger gave 1 uA at 0.49 V of gate
    drive where 40 uA was expected. *Cause:* the kit's PMOS model collapses
    above about 15 um per finger. *Fix:* every wide PMOS has fingers of 10 um
    or less (the tail uses ng=16 in the core and ng=8 in the replica).

1.2 Temperature lost in a control-loop sweep
    *Seen:* a sweep that set ``option temp`` before ``alterparam`` and
    ``reset`` gave the same current at every temperature. *Cause:* ``reset``
    reloads the circuit at the deck's temperature. *Fix:* the temperature is
    set after ``reset``.

1.3 Bias amplifier tail out of saturation when hot
    *Seen:* with the amplifier tail mirrored from the beta multiplier's
    strong-inversion diode, V_DSsat reached 0.32 V at 100 C and the margin was
    52 mV at tt. *Cause:* the diode runs far into strong inversion. *Fix:* a
    separate tail branch in moderate inversion (V_DSsat 0.13 V).

1.4 Bias amplifier input pair in triode at ss, 1.08 V, 0 C
    *Seen:* the input device ran at V_DS 85 mV against a V_DSsat of 114 mV,
    loop gain fell to 34 dB and the VBE/R error reached -4.7 mV. *Cause:* the
    high cold VBE together with the large V_SG of the PMOS sources. *Fix:*
    wider PMOS sources (ng=2) and a narrower pair, which gives +58 mV of margin
    and under 1 mV of error.

1.5 Low phase margin of the VBE/R loop
    *Seen:* 40 to 46 deg, with a second pole near 8 MHz from the mirror and
    the resistor node. *Fix:* a smaller mirror load, smaller inputs and a
    3.8 pF cap_cmim on the amplifier output, which gives 72 to 80 deg. A
    series rppd zero was tried and dropped, because voltage injection read
    93 deg where double injection read 76 deg.

1.6 Bias without start-up
    *Seen:* with both start-up devices removed the bias stayed at zero
    current for about 10 us after en and started at 15.8 us through leakage.
    *Fix:* each loop keeps its start-up device.

1.7 Counter_n preset alone leaves the code at -1 at balance
    *Seen:* with counter_n preset to 2, every code at exactly equal ring
    periods was -1, and at f_p/f_n = 1.005 some codes had the wrong sign.
    *Cause:* when ring_n ends the window, count_p is cut inside its own cycle
    and reads low by half a count to one count. *Fix:* the controller adds one
    count when count_n ends at exactly 130 and count_p does not. The counting
    model of the trim bench does the same.

1.8 A ``>`` in an ngspice ``let`` is an output redirect
    *Seen:* a code decoder written as ``(l0 > half)`` printed "ambiguous
    output redirect", voided the conversion bench and left a stray file named
    ``half)``. *Fix:* comparisons in control code use ``gt`` and ``lt``.

1.9 Pair currents at zero in the trim bench's operating point
    *Seen:* the first trim bench found the pair's balance nowhere, because
    both pair devices carried 55 pA. *Cause:* en came from a ramp that starts
    at 0 V, so the operating point had the bias disabled. Device currents of
    the kit's OSDI models are also not saved along a DC sweep. *Fix:* en is
    high for the operating points, which are taken one input at a time.

1.10 Wide ring and pair fingers with a wrong threshold
    *Seen:* a single 40 um PMOS finger read abs(V_TP) 0.47 V against 0.35 V
    for the same width in eight fingers, which spoiled the first pair sweep.
    *Cause:* the kit's MOS model holds for finger widths of 0.15 to 10 um
    only. *Fix:* every finger in the core is 10 um wide or less.

1.11 Trim DAC bits of plain wider devices
    *Seen:* bits 0 to 3 together (1.149 uA) outweighed bit 4 (1.103 uA), so
    the step from code 15 to 16 had the wrong sign. *Cause:* narrow PMOS carry
    more current per width. *Fix:* bit k is one device of 2^k fingers of the
    unit finger (w = 2^k x 0.5 um, ng = 2^k, L 10 um).

1.12 Ring rail too high for the pair
    *Seen:* with small ring devices the rails sat at 0.68 to 0.95 V, far above
    V_G + abs(V_TP). *Cause:* the rail settles where the ring devices' on
    current equals the branch current, so it is set by their strength, not by
    the load capacitance. *Fix:* ring PMOS W/L 80 with its bulk on the rail
    and NMOS W/L 10, which bring the rail to 0.43 V at tt.

1.13 Tail margin at ss_cold with the pair bulk at vdd
    *Seen:* tail V_SD - V_DSsat was 53.5 mV at ss_cold, 1.08 V. *Cause:* the
    body effect raised the pair's V_SG and lifted the common source. *Fix:*
    the pair bulks sit on the tail node, which gives 91.7 mV, and the rail
    headroom rises to 71.5 mV.

1.14 Restorer load sizing
    *Seen:* cross-coupled loads of 0.3/1 um stuck at ff_hot, Ve = -60 mV
    (slow rail 0.27 V), and loads of 0.15/4 um failed at 35 MHz at ss_cold.
    *Fix:* loads of 0.3/2 um pass both.

1.15 Several tran runs with d_cosim in one ngspice session
    *Seen:* the first drift deck ran 0, 50 and 100 C as three transients in
    one session. The second and third printed "This VVP simulation has
    already run and can not be reused" and no code. *Cause:* the Icarus
    co-simulation can run only once in an ngspice session. *Fix:* the drift
    bench is a command that runs one session for each temperature.

1.16 Control-code pitfalls in the block benches
    *Seen:* after ``alterparam`` and ``reset`` device vectors read 0, a
    ``compose`` list with a negative value was read as one value, and a ``let``
    with ``?:`` failed silently. *Fix:* saves are repeated after every reset,
    lists are built element by element, and no conditional expression is used
    in ``let``.

1.17 Phase margin read high by voltage injection
    *Seen:* the loop bench read 81 to 87 deg where a loop broken with a
    replica load read 74 to 79 deg. *Cause:* voltage injection alone is exact
    only where the load impedance is far above the driving impedance, and the
    amplifier output also drives the gate line of the PMOS sources. *Fix:* the
    loop bench uses double injection, a voltage run and a current run into the
    same node through a 0 V and a 0 A probe in klaro_ref, and agrees with the
    broken loop within 0.5 deg. The probes later left the IP (note 1.22).

1.18 Tail too low at 100 C for a flat ring ratio
    *Seen:* the first bias gave 0.519 of its 27 C tail at 100 C, where the
    core needs 0.592 for an unchanged ring ratio at Ve = +50 mV. The ratio
    rose by 2.0 counts from 50 to 100 C at tt, the drift row read 3 counts at
    ss_cold and ff_hot, and 4 counts at ss with bcs passives. *Cause:* the
    square-law branch was too weak against the VBE/R branch. *Fix:* R_B from
    100 to 60 um of rppd and k_B from 1.2 to 0.565 um, with k_A 16.85 um,
    which brings the ratio spread to 0.66, 0.78 and 0.39 counts at tt,
    ss_cold and ff_hot.

1.19 Amplifier tail margin after the retune
    *Seen:* doubling I_B cut the bias amplifier's tail margin to 55 mV at tt,
    100 C and its phase margin to 66.5 deg at tt, 0 C. *Cause:* the amplifier
    tail is mirrored from the beta multiplier. *Fix:* the tail source is
    halved to 1 um, which restores 1.8 uA in the amplifier.

1.20 Ring-ratio measures out of the window at 100 C
    *Seen:* twenty slow-ring cycles measured from 1 us did not fit in a 2 us
    transient at 100 C. *Fix:* the ratio_temp deck runs 4 us.

1.21 Whole-circuit codes moved by the simulator tolerance
    *Seen:* at tt the conversion at Ve = +50 mV read 45 at reltol 1e-3 and 46
    at 1e-4, in the conv bench and in one drift point alike, while
    ratio_counts moved by only 0.017 count. *Cause:* the code depends on where
    the last edges fall against the stop synchronisers, which the looser
    timestep control moves. *Fix:* every bench runs at the configuration's
    1e-4, and the drift bench runs its three temperatures side by side
    (doc/closing.rst, section 1).

1.22 Ideal loop probes inside the bias
    *Seen:* klaro_ref held a 0 V and a 0 A source as loop-gain probes, which
    are ideal elements inside the IP and extra devices for LVS. *Fix:* the
    VBE/R amplifier is a block of its own, klaro_amp, and the loop bench
    injects between its output and klaro_ref's gate line. pm_deg at tt moved
    from 73.243 and 77.412 deg to 73.243 and 77.414 deg at 0 and 100 C,
    because the start-up pull-down now sits on the gate-line side of the break.

1.23 Trim step too coarse for the measured spread
    *Seen:* with 2 uA in the DAC the step was 0.52 mV against an untrimmed
    sigma of 0.25 mV, so the trim only narrowed the offsets from -0.56 to
    +0.43 mV to -0.29 to +0.36 mV. *Fix:* unit fingers of L 20 um halve the
    DAC to 1 uA, for a 0.26 mV step (doc/closing.rst, section 2).

1.24 The project's netlist folded a second time
    *Seen:* the fold failed with the tail at 1280 um of width. *Cause:* with
    ``extracted`` set, ``signoff extract`` writes the project's folded netlist
    instead of Magic's, and the fold took each line's width times its finger
    count. *Fix:* ``make extract`` clears that entry for the extraction, and a
    device line counts its width once.

1.25 Pair split from a DC sweep with the rings stopped
    *Seen:* the model's first cut took the pair's split from a DC sweep of the
    core. At tt it read -39.8 / 0.1 / 43.3 counts at Ve = -60 / 0 / +50 mV
    against the transistors' -54 / 0 / 46, and a drift of 7 counts against 1.
    At Ve = -60 mV the sweep gave ring_p 15.5 uA where the running ring drew
    13.4 uA. *Cause:* in DC each ring rests with all five stages at their trip
    point, so its rail sits at another voltage than the running ring's, and
    the pair's drain conductance moves the split with it. *Fix:* the model
    bench takes both branch currents as averages over whole ring cycles in the
    same transient that measures f(I), at five inputs and four temperatures.

1.26 Trim bench transients from a zero state
    *Seen:* the trim bench took about 110 s of CPU a sample, most of it in
    five transients of 2.1 us whose first microsecond only brought the bias
    up and let the ring periods settle from 62 to 47.8 ns. A 0.5 ns step in
    place of 0.2 ns saved 9 % but moved ln(f_p/f_n) by 6.6e-4 (0.075 mV),
    because the error control already holds the step near 0.26 ns and the
    coarser cap lets the periods drift by up to 0.03 ns over 2 us. *Fix:* the
    transients start from the enabled operating point with node 4 of each
    ring at 0 V, settle for 0.2 us and time 10 ring cycles at the 0.2 ns step.
    Over nine samples the CPU time fell to 0.32 to 0.44 of its old value, the
    trim codes stayed the same, and no figure moved by more than 0.0042 mV.

1.27 Whole-circuit runs simulated past their last measure
    *Seen:* the timing and drift decks ran their transients to a fixed end
    (26 and 23 us) although the last figure is read 10 ns after valid, which
    rises between 17.8 and 22.5 us. *Fix:* the timing, drift and conv decks
    stop 50 ns after the valid that they read (ngspice ``stop when`` on valid
    above 0.5 V after the start, then ``resume`` to 50 ns later). A conversion
    that never ends still runs to the old end and fails its measure. At tt the
    timing bench gave the same 5.8391 and 9.2791 us for 338 and 239 s of CPU,
    and the drift bench the same codes 47 / 47 / 48 and ratio change 0.45
    counts for 809 s. The CI run of e80eaf6 had taken 590, 345 and 1169 s for
    the same runs, with eight runs sharing the machine, so the saving is only
    roughly known.

1.28 Controller current far over its budget
    *Seen:* the flow's power report gave 191.5 uA for klaro_ctrl at typical
    during conversions, against the 20 uA of the architecture's budget, which
    would have taken the macro to 274 uA against the 200 uA limit. *Cause:*
    every clk-domain flop of this Liberty costs about 64 fJ a clk cycle at its
    clock pin, whether its data moves or not, and 41 flops ran at 50 MHz.
    *Fix:* three integrated clock gates. While the rings count, the
    synchronisers tick on every fourth clk cycle and the sequencer on every
    sixteenth, and the code register ticks only at the end. The ready and
    watchdog counters are one counter, and the subtractor sees the counters
    only once both have stopped. The flow read 63.8 uA, and 68.5 uA once the
    en synchroniser went back to clk (doc/design_review.rst, C1). Valid comes
    up to 0.12 us later.

1.29 Clock gates passed through by synthesis
    *Seen:* the routed netlist held no clock gate cell and the power did not
    move. *Cause:* the platform maps OPENROAD_CLKGATE to sg13g2_lgcp_1 only
    when the define OPENROAD_CLKGATE is set, and otherwise passes the clock
    straight through with no warning. *Fix:* VERILOG_DEFINES sets it in
    flow/config.mk.

1.30 Clock tree padded behind the clock gates
    *Seen:* with the gates in place the flow still read 121.6 uA. *Cause:*
    the tree builder took each gate as a macro sink and balanced the
    always-on clk branch with 18 delay buffers, ten of them buf_4 at 50 MHz.
    *Fix:* CTS_ARGS with -no_insertion_delay, small tree buffers and no dummy
    loads (CTS_ARGS replaces every default argument, so -buf_list is given
    inside it).

1.31 Operand isolation folded away by synthesis
    *Seen:* isolating AND gates in front of the subtractor left the power at
    79.1 uA. *Cause:* ABC folded them into the subtractor, which then toggled
    with every ring count. *Fix:* the isolation is a module of its own with
    keep_hierarchy, and combinational power fell from 23.5 to 7.7 uW.

1.32 Non-convergence line at the first stop of the hot runs
    *Seen:* every whole-circuit log at 100 C printed "doAnalyses: Too many
    iterations without convergence" where its first ``stop when`` condition
    was met, and the 0 C runs printed "pause requested" there. *Cause:* at
    100 C the first Newton attempt of the initial operating point fails (the
    HBT's temperature limiting function receives NaN) and gmin stepping then
    solves it. ngspice keeps that attempt's message and prints it at the
    next pause in place of "pause requested". Timing at tt and 100 C read
    9.39908 us with the stop, 9.39908 us with the stop moved to 5 us, where
    the line moved along, and 9.39911 us with no stop, and the drift point's
    code and ring ratio did not move. *Fix:* none to the circuit.
    ``check_log`` fails on the line anywhere except between a met stop and
    its "simulation interrupted" line, with a test for both places.

1.33 One-cycle en low split across the state flops
    *Seen:* with the two waits before ready in the controller, the routed
    netlist's run of the testbench gave 200 failures. After a one-cycle en
    low during a conversion, run stayed high while busy, wake and ready
    were cleared, so the state clock stayed at one tick in sixteen and ready
    never returned. *Cause:* enabled changes on clk, and in a simulation
    without cell delays its new value reached run's input before the state
    clock edge, which passes two clock gates and the tree's buffers. Static
    timing met hold with 0.11 ns. *Fix:* the en synchroniser has a third
    stage and enabled is the AND of the last two, so a one-cycle low lasts
    two cycles for every state flop. The wake wait ends one cycle later, and
    the routed netlist's run reads 0 failures.

1.34 Folded core faster than its own extraction
    *Seen:* with the drawn junctions summed into each folded device and
    pre_layout=0, ring_p at tt ran at 22.11 MHz on the folded netlist and
    21.08 MHz on signoff's own extraction, where the fold with the kit's
    pre-layout allowance had read 20.31 MHz. *Cause:* the kit divides a
    device's outer fringe capacitance by ng, and Magic writes each stripe as
    a device of one finger, so the ng form left about 13 fF off each ring
    node. *Fix:* the fold writes each device as m equal fingers of the
    stripe width, and the two netlists agree within 0.02 %.

1.35 Fine ratios read before the bias settled
    *Seen:* the first cut of the fine bench counted ring cycles from 0.5 us,
    0.4 us after en rose, and read a drift of 9.74 counts at tt where a count
    from 2 us over 40 cycles read 1.06 (extracted core). *Cause:* the bias
    and the ring rails were still settling, and 512 (1 - f_n/f_p) magnifies
    a period error four times more than the coarse figures do. At tt and
    100 C a count from 1.25 us still read 0.03 count off. *Fix:* the bench
    counts 10 cycles from 1.5 us, within 0.004 count of the 2 us, 40-cycle
    reference at tt and at ss, 1.08 V, 100 C.

1.36 The fine window figure hid the planted drift fault
    *Seen:* in the CI run of main 959f426 the fault square_law_width was not
    caught. The faulted bias lowers the gain, so at ff_hot the model's fine
    code did not reach -128 by -45 mV, the model bench stopped on that figure
    and printed no model_drift, and a crash is no catch. *Cause:* the fine
    window, a figure without a row, was read as if the design always
    saturated inside the sweep. *Fix:* the window is read on the part of the
    sweep whose ring currents lie inside the fit, and an edge that is not
    reached is printed as fine_unsaturated_low_mv or fine_unsaturated_high_mv
    with a note. The faulted copy's model bench at ff_hot then misses
    model_drift with 4.72 counts.

1.37 The fine sessions ran alone at the end of CI
    *Seen:* the same CI run took 28.5 minutes of wall time (176 core-minutes
    of user CPU time), over its 28 minutes. The fine_timing session started
    17 minutes into the whole circuit's run and the agree bench's fine
    session 14 minutes in, and for the last 6 minutes they were the only
    simulations running. *Cause:* signoff starts runs in row order, the
    fine rows come last, and the run had as many slots as cores. *Fix:* the
    fine_timing row comes first of the fine rows, and CI gives the whole
    circuit's run twice as many slots as cores.

1.38 Resistor heads too close in the bias's rppd array
    *Seen:* the first draw of klaro_ref failed the kit's DRC on Sal.e,
    Rppd.c and Rppd.e at the ends of R_B, and on pSD.b in the PMOS row.
    *Cause:* R_B (60 um) is shorter than the 70 um segments of R_A beside it,
    so the long segments' salicide block ran past R_B's contact heads at the
    0.85 um row pitch of the array. *Fix:* R_B is centred in the array with
    1.32 um to each neighbour and 0.85 um between the other rows, and the
    PMOS devices' implants were moved apart or merged.

1.39 Substrate pieces of vss joined only through the substrate
    *Seen:* LVS of the first clean draw of klaro_ref failed with vss split
    in two. *Cause:* the bias has two substrate tap strips, one under the
    resistor array and one around the NMOS devices, and the extraction does
    not join two labelled pieces of a net through the substrate. *Fix:* both
    strips are joined in metal.

1.40 R_A's inner nodes under generated names
    *Seen:* the extraction of the bias named the nodes between R_A's
    segments net_73_19_09 and alike, so the fold could not place the
    segments against the schematic's ra1 to ra3. *Cause:* only labelled nets
    keep their names in the flat extraction, and the segments' joins carried
    no label. *Fix:* ra1, ra2 and ra3 are labelled on their metal in the
    top cell.

1.41 CI over its wall time with every block drawn
    *Seen:* the first CI run with all four analog blocks drawn (main
    aec62d1) ended SIGNOFF PASS on every configuration but took 29.4 minutes
    of wall time and 195.8 core-minutes of user CPU time, over the 28
    minutes. For its last 5 minutes only the agree bench's fine session and
    the fine_timing session were running. *Cause:* the conv bench's three
    sessions side by side cost 7 core-minutes more than one session, the
    restorers' configuration adds three rings runs, and the two fine
    sessions, the longest single runs, start late in signoff's row order and
    ended alone. *Attempts:* (1) main 3853e3c: the rings bench counts 10
    ring cycles from 1 us and stops at 2.2 us (101 CPU-s a run against 140,
    span within 0.03 count and code_est_0 within 0.003 count of the 20-cycle
    count), and the fine sessions run at reltol 3e-4, which the convergence
    study accepts for them (doc/closing.rst, section 6), so the fine
    conversion at ss_cold and 100 C still ends at 40.12 us, in 394 CPU-s
    against 491: 28.8 minutes and 192.7 core-minutes, and a fault build
    failed (note 1.42). (2) main a531f70, a slot for every run of the whole
    circuit: every session started at once, but the same work then took 221
    core-minutes and 30.7 minutes. (3) main e74137d, the drawn blocks'
    configurations at a lower priority: they were held back to the end and
    the run took over 30 minutes; it was stopped in its faults phase. (4)
    main 3ebe4b0, two slots a core as in (1), with the fine sessions at a
    raised priority (nice -5) and fine_timing as a command bench: every
    configuration SIGNOFF PASS and every fault caught, but 30.5 minutes and
    228.7 core-minutes. The fine sessions no longer ended alone. The drift,
    conv, trim and timing benches took 21 to 26 % more CPU time than in (1)
    for the same work (trim 32.9 against 27.3 core-minutes), and the raised
    fine sessions 3 %, so the other sessions lost time to them or the
    machine was slower. *Fix:* (5) main 339f303: several benches
    simulated the same deck at the same corner, and 15 sessions of a run
    were such repeats (34 core-minutes in the run of 3ebe4b0): the agree
    bench's three coarse conversions and seven model sessions at tt, the
    conversion time at ss_cold, 0 C and ff_hot, 100 C, the +50 mV conversion
    at those two, and the supply current at tt. The benches of one sign-off
    run now share a session whose deck, its includes written out and its
    comments left out, is the same text; the timing and supply benches run
    the conversion deck as command benches, the conv bench states the
    temperature in its decks as the others do, and at +50 mV and 100 C it
    converts twice as the drift bench's wake session does. Every row's
    figure of every configuration came out as in 3ebe4b0, every fault was
    caught, and the run took 24.3 minutes and 168.6 core-minutes. The
    machine ran at about 3853e3c's speed; at 3ebe4b0's the same work would
    take about 200 core-minutes. The run of main 4dfbad9, with the same
    sharing, took 22.3 minutes and 155.8 core-minutes, and that of 8ad8493
    22.9 minutes and 158.3 core-minutes.
    The sharing itself was later removed, because a figure that signoff
    judges must come from its own bench's run (note 1.43).

1.42 Two layout builds deleted each other's PCell modules
    *Seen:* in the CI run of main 3853e3c the fault small_compensation was
    not caught, because its build stopped in layout/klaro_amp.py with the
    kit's rfnmos_code.py not found. *Cause:* the kit's PCell library writes
    each preprocessed module to the shared temporary folder under a fixed
    name and deletes it after the import. Three fault copies rebuilt their
    layouts at the same moment, and one deleted the file that another was
    about to import. *Fix:* layout/kit_cells.py imports the library with a
    temporary folder of its own for each script.

1.43 Figures taken from another bench's sessions
    *Seen:* in the runs of main 339f303 to 8ad8493 the agree, timing, conv
    and supply benches took 15 sessions of a sign-off run from other
    benches' runs through a store in the run's folder, and the fine sessions
    ran at a raised priority. Benches share no results and write no cache,
    so those rows were judged on figures that their own benches had not
    simulated. *Cause:* the locked rows named five benches (drift, timing,
    supply, agree and conv) that simulated the same conversion decks at the
    same corner, so the repeats could only be avoided across benches.
    *Fix:* the locked rows now name the conv bench's figures, and the conv
    bench runs every coarse conversion of a corner once, one ngspice session
    each: -60, 0 and +50 mV at the corner's temperature, +50 mV at 0, 50 and
    100 C (twice at 100 C for wake_code_step) and 0 mV at 0 and 100 C, eight
    sessions at tt and six at the other corners. At tt it also runs the
    model's block sessions and one fine conversion at +20 mV for the
    agreement rows. The store, the waiting, the copied logs and the priority
    change are removed, and the drift, timing, supply and agree benches with
    them. The conv bench at tt, run alone with ``signoff sim`` and eight
    sessions at a time on the code of main 8ba8f61 before it was committed,
    gave the figures of the README's tt row unchanged, in 7.2 minutes and
    38.5 core-minutes.

1.44 CI over its wall time once each bench ran its own sessions
    *Seen:* the first CI run with one conv bench a corner (main 8ba8f61)
    ended SIGNOFF PASS on every configuration with every fault caught, but
    took 31.7 minutes and 186.3 core-minutes. *Cause:* with the whole
    circuit's run at -j 6 and three conv sessions at a time, the conv run at
    tt (15 sessions, 42 core-minutes) ended at 21.8 minutes, and the three
    slots left over took the 30 trim samples until 17.4 minutes, so the
    fine conversion time, queued after them, ran from 17.7 to 25.4 minutes
    nearly alone. The planted fault square_law_width then reran the model
    bench one corner after another with three block sessions at a time, 5.2
    minutes with the machine otherwise idle. The trim samples took 1.05
    core-minutes each against 0.87 in 4dfbad9, so the machine was also
    slower. *Fix:* main 8d11a94 gives the whole circuit's run a slot a core
    (-j 8), so the fine conversion time starts at 13.9 minutes, and the
    model bench starts its six block sessions together, so the fault's
    reruns take 2.9 minutes: 26.9 minutes and 182.1 core-minutes.

1.45 Conv bench at tt over signoff's time-out on a slower machine
    *Seen:* ``.ci/run`` on a clean clone of main 6da7a7b, whose change from
    397508d is in the README and datasheet only, took 53.0 minutes and 265.5
    core-minutes and ended SIGNOFF FAIL on signoff/klaro.toml. The conv
    bench at tt had not finished after signoff's 30-minute time-out, so
    every row that reads conv gave no value at any corner. The four drawn
    blocks' configurations ended SIGNOFF PASS, all six planted faults were
    caught, and every row that was measured gave the figure of README
    section 2 to its printed precision.
    *Cause:* the machine ran about twice as slow as for f3dcc5d: 62.8
    core-minutes for the same 30 trim samples against 30.9, and 5.0 to 7.7
    seconds for one startup run at tt against about 2.8, with the machine
    otherwise idle. The conv run at tt holds about 39 core-minutes at the
    recorded speed in three slots, so it needs about 13 minutes there and
    more than 26 minutes at half that speed. The fine session at tt had not
    ended after 30 minutes, while the run's schedule put up to 18 processes
    on the 8 cores (9 conv sessions, 5 trim samples and the four drawn
    blocks' configurations). *Fix:* the conv bench's runs may take 90
    minutes (minutes in signoff/klaro.toml), chosen for a machine half as
    fast and for one with 2 cores, where the conv run at tt takes its 15
    sessions one at a time (about 39 minutes at the recorded speed).

1.46 CI over its budget on a slower machine
    *Seen:* ``.ci/run`` on a clean clone of main 5fd442f ended SIGNOFF PASS
    on every configuration with all six planted faults caught, and every
    row gave the figure of README section 2, but took 55.4 minutes and
    376.9 core-minutes on 8 cores, against the budget of 28 minutes and 200
    core-minutes of architecture section 5. *Cause:* the machine ran about
    2.2 times as slow as for f3dcc5d (67.9 core-minutes for the 30 trim
    samples against 30.9, and 186.1 for the three conv runs against 84.7),
    with the same sessions. At that speed a machine with 2 cores would need
    more than 188 minutes, past CI's 120. *Fix:* none yet. The whole run's
    CPU time must come down by about half for the budget to hold on such a
    machine, and the miss stands in signoff/pending (ci_time).
