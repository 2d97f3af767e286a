# KLARO

KLARO is a windowed ring-oscillator ADC, a hard macro on IHP SG13G2. It digitises
the error Ve = vin - vref between a buck converter's feedback divider and its
reference into a signed count, and holds that count still from 0 to 100 C over a
1.08 to 1.32 V supply. Two current-starved ring oscillators are fed by the drains
of a PMOS differential pair. A fixed-number controller stops both counters when
the first reaches 128, so the code depends only on the ratio of the two ring
frequencies, and a CTAT tail current keeps the pair's overdrive, and with it that
ratio, flat over temperature. The technique is that of "A Novel Technique for
Improving Temperature Independence of Ring-ADCs" (Li, Chen and Zhou), sections 3
to 5. The offset is trimmed once in production through a 5-bit steering DAC.

```
 vref ──┐                      rail_p ┌──────────┐ p4,p5 ┌──────────┐ clk_p ┌────────────┐
        │  ┌─────────────────┐ ──────►│ ring_p   ├──────►│restore_p ├──────►│            │ code[7:0]
        └─►│ pair + tail +   │        └──────────┘       └──────────┘       │ klaro_ctrl │ valid
 vin ─────►│ 5-bit trim DAC  │ rail_n ┌──────────┐ n4,n5 ┌──────────┐ clk_n │ (fixed-    │ busy
           │                 │ ──────►│ ring_n   ├──────►│restore_n ├──────►│  number)   │ ready
           └────────▲────────┘        └──────────┘       └──────────┘       └─────▲──────┘ fault
                    │ vbp          klaro_core                                     │ clk rst_n start
           ┌────────┴────────┐
 en ──────►│ klaro_ref       │  I_T = k_A VBE/R_A - k_B I_square
           │ + klaro_amp     │
           └─────────────────┘
```

## 1. Pins

The macro's pins are listed in the following table.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | analog input | feedback divider output, 0.25 V common mode, Ve within +-60 mV |
| vref | analog input | reference, 0.25 V |
| en | input | high enables the bias; low stops every static current and aborts a conversion |
| clk | input | controller clock, 50 MHz |
| rst_n | input | asynchronous reset, active low |
| start | input | one clk pulse starts a conversion |
| fine | input | static window mode: low stops at 128 counts (coarse, about 0.9 mV per count), high at 512 (fine, about 0.23 mV per count); taken at an accepted start and held until busy falls |
| trim[4:0] | input | static trim code; codes 15 and 16 lie one step either side of zero |
| code[7:0] | output | count_p - count_n, two's complement, saturated |
| valid | output | one clk pulse when code is updated |
| busy | output | high from an accepted start until the ring domains are cleared after valid or a time-out |
| ready | output | high once 500 clk cycles (10 us) have passed since rst_n rose and 150 clk cycles (3 us) since en rose, low while en is low; start is ignored while it is low |
| fault | output | high when the last conversion timed out after 800 clk cycles (16 us) in the coarse mode or 3200 (64 us) in the fine mode; cleared by the next start |

Note that busy stays high for a few clk cycles after valid, until both ring
domains read back cleared, so that a start right after valid always meets
zeroed counters. While the rings count, most of the controller's clk domain
is clock gated, so valid follows the last ring edge by 100 to 180 ns.

The bias and both rings draw no current while en is low, but the
controller's clk domain keeps running, so dropping en saves only the analog
blocks' current. A buck controller can drop en between conversions at light
load and raise it 3 us (150 clk cycles) before the next start, which is when
ready returns. The 500-cycle power-on wait after rst_n runs once, whatever en
does.

## 2. Results

All four analog blocks are drawn, and every bench of the whole circuit
simulates their extracted netlists (each layout's capacitance, folded back
into the schematic's devices), with estimated wire loads only between the
blocks. The figures are from the sign-off runs inside `.ci/run` on a clean
clone of main 8d11a94 with an empty HOME, on 2026-12-24: `signoff run` ended
SIGNOFF PASS on signoff/klaro.toml and on each drawn block's configuration,
and every planted fault was caught. Each figure comes from a simulation that
its own bench ran, and every row's figure equals that of the runs of main
3ebe4b0 to 8ad8493. `signoff/pending` lists the hard macro, which is not
built yet, the supply row, which fails while the controller waits for
start: its clk domain then draws 143.4 uA (gate-level power run of main
a20457d), so KLARO draws about 226 uA against the specification's 200 uA
(design review R42), and CI's wall time, which is over its aim on a slower
machine (section 6). The datasheet, `doc/datasheet.rst`, gives every figure
with its source and plots of the transfer, the temperature behaviour and the
offsets.

The specification's rows are given in the following table, with the worst case
over corners, temperatures and mismatch samples.

| row | limit | worst | where | source |
|---|---|---|---|---|
| drift_p50, code spread at Ve = +50 mV over 0, 50, 100 C | at most 3 counts | 2 | ss_cold | extracted |
| drift_p50_extracted (stretch) | at most 1 count | 1 | tt | extracted |
| offset_trimmed, after the production trim | within +-2 mV | +0.261 mV | tt, sample 25 of 30 | extracted |
| trim_range, sigma of untrimmed offset over the half-range | at most 0.25 | 0.080 | tt, 30 samples | extracted |
| offset_untrimmed, sigma (reported) | none | 0.325 mV | tt, 30 samples | extracted |
| monotonic, smaller step of count(0) - count(-60 mV) and count(+50 mV) - count(0) | at least 1 | 44 counts | ff_hot | extracted |
| conversion_time at the balance point, 0 and 100 C | at most 12 us | 10.36 us | ss_cold, 100 C | extracted |
| lsb_typical, count(+50 mV) - count(-60 mV) | at least 55 | 101 counts | tt | extracted |
| lsb_corners, count(+50 mV) - count(-60 mV) | at least 36 | 95 counts | ff_hot | extracted |
| supply_current, 1.2 V, 27 C | at most 200 uA | 162.6 uA during a conversion; about 226 uA while waiting for start, unmet (signoff/pending) | tt | extracted plus the controller's allowance; waiting, extracted plus the controller's 143.4 uA from the gate-level power run of main a20457d |
| bias_loop_pm, 0 and 100 C | at least 60 deg | 67.2 deg | ff_hot, 0 C | extracted |
| bias_startup, 0 and 100 C | at most 10 us | 0.60 us | ss_cold, 100 C | extracted |
| model_monotonic, smallest step of the model over +-60 mV in 2 mV steps | at least 0 | 1.09 counts | ss_cold | model |
| model_agreement, model against transistors at -60, 0, +50 mV | at most 2 counts | 0.53 | tt | model and extracted |
| logic_bench failures, logic_reset unknown outputs | 0 | 0 | Icarus | RTL |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 | 0, 8.35 ns, 0.121 ns | slow and fast Liberty | routed netlist |
| trim_share (own), untrimmed offset over the half-range, every sample | -1 to +1 | +0.250 | tt, sample 24 of 30 | extracted |
| model_drift (own), model's code spread at +50 mV over 0 to 100 C | at most 3 counts | 0.81 | ss_cold | model |
| wake_code_step (own), first code after en rose against the next, +50 mV, 100 C | at most 1 count | 1 | tt | extracted |
| flow_gate_bench, flow_gate_reset (own) | 0 | 0 | Icarus | routed netlist |
| flow_logic_current (own), the larger of the coarse and fine modes | at most 80 uA | 78.9 uA | typical Liberty, coarse mode | routed netlist |
| fine_lsb (own), fine span 512 (1 - f_slow/f_fast) from -20 to +20 mV | at least 133 counts | 158.83 | ff_hot | extracted |
| fine_drift (own), fine ratio spread at +20 mV over 0, 50, 100 C | at most 3 counts | 1.51 | ss_cold | extracted |
| fine_conversion_time (own), one fine conversion at Ve = 0 | at most 48 us | 40.12 us | ss_cold, 100 C | extracted |
| fine_agreement (own), model against a fine conversion at +20 mV | at most 4 counts | 0.45 | tt | model and extracted |
| model_fine_monotonic (own), smallest step of the fine model over +-30 mV | at least 0 | 0.23 counts | ss_cold | model |

Each drawn block's own configuration, with the blocks that it does not list
as fixtures, gives the rows in the following table.

| configuration | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| klaro_core | lsb_typical, lsb_corners: span_counts | at least 55 (tt), 36 | 100.6 | 105.8 | 96.0 |
| klaro_core | balance_point (own): code_est_0 | -0.85 to +1.15 counts | 0.158 | 0.153 | 0.150 |
| klaro_ref | bias_startup, worst of 0 and 100 C | at most 10 us | 0.51 | 0.61 | 0.43 |
| klaro_amp | bias_loop_pm, worst of 0 and 100 C | at least 60 deg | 72.3 | 74.8 | 69.9 |
| klaro_restore | lsb_corners at the drawn restorers' outputs | at least 36 | 100.6 | 105.8 | 95.9 |

The drawn blocks are given in the following table. Each passed the kit's DRC
deck with no error and signoff's LVS, and each is simulated from its folded
extraction.

| block | size | area | wiring capacitance | DRC, LVS |
|---|---|---|---|---|
| klaro_core | 185.3 x 59.0 um | 10923 um2 | 488 fF | no error, match |
| klaro_ref | 74.1 x 21.5 um | 1593 um2 | 209 fF | no error, match |
| klaro_amp | 53.0 x 51.2 um | 2715 um2 | 73 fF | no error, match |
| klaro_restore (two instances) | 8.7 x 9.1 um | 79 um2 | 6.9 fF | no error, match |

The analog area of the macro, the blocks with the restorer counted twice, is
15389 um2 before the wiring between blocks. signoff runs no antenna rules on
the blocks and extracts no wire resistance.

The conv bench's conversions and the model's figures are given in the
following table (trim code 16, whole circuit with the controller in Icarus,
model averaged over the start phase).

| corner | code at -60 / 0 / +50 mV | model at -60 / 0 / +50 mV | codes at +50 mV, 0 / 50 / 100 C | second code at 100 C | ring ratio change | model drift | time at 0 mV, 0 / 100 C |
|---|---|---|---|---|---|---|---|
| tt | -54 / 0 / 47 | -53.47 / 0.16 / 46.89 | 47 / 47 / 48 | 47 | 0.47 counts | 0.69 counts | 5.72 / 9.00 us |
| ss_cold | -56 / 0 / 50 | -56.00 / 0.16 / 49.39 | 50 / 49 / 48 | 48 | 0.81 counts | 0.81 counts | 6.76 / 10.36 us |
| ff_hot | -51 / 0 / 44 | -51.00 / 0.16 / 44.64 | 44 / 45 / 44 | 44 | 0.39 counts | 0.39 counts | 4.84 / 7.32 us |

The headroom run of design review R7 (`signoff sim signoff/klaro.toml core_dc
--corner CORNER` on the extracted core, the core and both restorers on the real
bias, Ve = +-60 mV, worst of both inputs) gives the margins in the following
table. It was run again on the extracted core of the final fold (the tree of
main 9ced5cd, outside CI), and every margin came out within 0.1 mV of the
earlier round that closed the corners.

| corner | tail V_SD - V_DSsat (at least 50 mV) | pair V_SD - V_DSsat (at least 0) | V_G + abs(V_TP) - rail (at least 50 mV) | slow rail - V_TN of restorer (at least 100 mV) |
|---|---|---|---|---|
| tt | 282.7 mV | 62.1 mV | 84.1 mV | 186.3 mV |
| ss_cold | 104.6 mV | 67.3 mV | 79.6 mV | 193.4 mV |
| ff_hot | 519.3 mV | 54.6 mV | 115.9 mV | 150.1 mV |

The gain near Ve = 0 is about 1.1 counts per mV, because the pair runs at a gm/ID
of 12 with a 125 mV overdrive. The trim step is 0.26 mV over a half-range of
4.1 mV. The supply current of 162.6 uA is 82.6 uA measured on the analog blocks
plus an allowance of 80 uA for the controller, which runs in Icarus and draws
nothing in the simulation. The flow bench reads 78.9 uA for the
controller during conversions at the typical Liberty corner, after clock
gating took it down from 191.5 uA (doc/failures.rst, note 1.28). The model
(`model/klaro_model.py`) takes its parameters from block simulations of the
same run at each corner. With the tail held at its 27 C value it drifts by
14.4 counts at tt, and the reference's fixed-time algorithm by 17.9 counts,
against 0.69 counts for KLARO (doc/datasheet.rst, section 6). The runs that
closed the corners and drew the core are recorded in `doc/closing.rst`, the
runs at corner crossings outside CI in `doc/crossings.rst`, and the design
review findings with their tests in `doc/design_review.rst`.

![The four drawn analog blocks at one scale](doc/klaro_layout.png)

![CTAT tail against temperature](doc/tail_current.png)

## 3. Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs
and does not contain. Only a run whose last line reads `SIGNOFF PASS` is signed
off. A run that ends `SIGNOFF OPEN` has every failure on the pending list. The
sign-off files are listed in the following table.

| file | content |
|---|---|
| `signoff/klaro.limits.toml` | the locked rows and corners of the specification, an unchanged copy |
| `signoff/klaro.toml` | the whole circuit (kind models): leaf blocks, benches, simulator options, the project's own rows |
| `signoff/klaro_core.limits.toml`, `klaro_ref.limits.toml`, `klaro_amp.limits.toml`, `klaro_restore.limits.toml` | the locked rows of the drawn blocks, unchanged copies |
| `signoff/klaro_core.toml` | the drawn core (kind analog): DRC, LVS, extraction, the rings bench and the project's own row |
| `signoff/klaro_ref.toml` | the drawn bias (kind analog): DRC, LVS, extraction and the startup bench, with klaro_amp's schematic as a fixture |
| `signoff/klaro_amp.toml` | the drawn amplifier (kind analog): DRC, LVS, extraction and the loop bench, with klaro_ref's schematic as a fixture |
| `signoff/klaro_restore.toml` | the drawn restorer (kind analog): DRC, LVS, extraction and the rings bench at its clock outputs, with the core's extraction as a fixture |
| `signoff/pending` | every row not met and every part not built yet, with its reason |
| `tests/faults/` | planted bugs, each a patch that the sign-off applies to a copy and must catch |

Every analog block has its layout and its folded extraction in the whole
circuit's configuration and in its own, so every bench of the whole circuit
simulates the four extracted blocks. A deck includes the blocks that its
configuration does not list as fixtures, and signoff drops a deck's own copy
of a listed block. The project adds the rows in the following table to the
locked ones.

| row | configuration | figure | limit | reason |
|---|---|---|---|---|
| trim_share | klaro.toml | untrimmed offset over the trim half-range, every sample | -1 to +1 | trim_range judges a sigma, which leaves out the mean and any single sample |
| balance_point | klaro_core.toml | rings.code_est_0, the code estimate at Ve = 0 | -0.85 to +1.15 counts | a ring asymmetry cancels in the span and shows only here; the schematic reads 0.15 |
| model_drift | klaro.toml | model.drift_counts, spread of the model's codes at +50 mV at 0, 25, 50, 75, 100 C | at most 3 counts | the model covers the temperatures between the transistor runs |
| wake_code_step | klaro.toml | conv.wake_code_step, the first code after en rose against the next, +50 mV, 100 C | at most 1 count | a buck controller that drops en between conversions reads the first code after the wake |
| flow_gate_bench, flow_gate_reset | klaro.toml | flow.gate_failures, flow.gate_unknown_outputs | 0 | the testbench and reset test also run on the routed netlist |
| flow_logic_current | klaro.toml | flow.logic_ua, the controller's current during conversions at typical, the larger of both modes | at most 80 uA | the conv bench adds 80 uA for the controller, which draws nothing in Icarus |
| fine_lsb | klaro.toml | fine.fine_span_counts, 512 (1 - f_slow/f_fast) at +20 mV less that at -20 mV | at least 133 counts | 0.3 mV per count in the fine mode at every corner |
| fine_drift | klaro.toml | fine.fine_drift_counts, spread of 512 (1 - f_n/f_p) at +20 mV at 0, 50, 100 C | at most 3 counts | the fine mode's own temperature stability |
| fine_conversion_time | klaro.toml | fine_timing.time_us, one fine conversion at Ve = 0, ss_cold, 100 C | at most 48 us | the slowest fine conversion |
| fine_agreement | klaro.toml | conv.fine_count_error, model against one fine conversion at +20 mV, tt | at most 4 counts | the model's fine transfer feeds the datasheet |
| model_fine_monotonic | klaro.toml | model.fine_step_min, smallest step of the fine model over +-30 mV in 0.5 mV steps | at least 0 | the fine transfer never steps back |

Five planted faults are built. The bias amplifier's compensation capacitor
drawn at a tenth of its area must fail bias_loop_pm, in the whole circuit's
configuration and in the amplifier's own. The beta multiplier's diode in
klaro_ref drawn at twice its width takes the CTAT shape out of the tail and
must fail model_drift, a figure of the model. Both patch the schematic and the
layout script, and are rebuilt with `make extract`, because the benches
simulate the extracted blocks. Counter_n left without
its preset must fail the logic bench, and so must the fine mode's stop taken
from bit 8 of the counters in place of bit 9. Node p3 of ring_p routed the
long way round the drawn core must fail balance_point.

## 4. Set-up and use

On a fresh machine of the project's kind (with ngspice, Icarus Verilog, the IHP
kit under `$PDK_ROOT` and `signoff` installed), each of these two commands does
all the set-up it needs:

```
make sweep     # the conv bench at the typical corner
make test      # the project's unit tests
```

`make sweep` runs the conv bench at the typical corner: the eight
whole-circuit conversions of the corner's rows, the model's block sessions
and one fine conversion, one ngspice session each and up to one a core at a
time, and prints every figure when the last session ends. The bench's log
(`build/signoff/klaro.sim.conv/spec/conv/tt/command.log`) gets each code as
its session ends. On a fresh clone of main 8d11a94 with an empty HOME it took
9 minutes 27 seconds of wall time on 8 cores and 48.5 core-minutes of user
CPU time, set-up and build included. The fine session, the longest, takes
about 7 of those minutes.

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.
`make layout` draws the four analog blocks into `build/gds/`, `make extract`
extracts each and folds the extraction back into the schematic's devices
(`build/extracted/BLOCK_folded.spice`), and `make plot` redraws
`doc/klaro_layout.png`. `make flow` runs the controller through the
kit's OpenROAD flow into `build/flow` and prints the flow bench's figures, and
`make datasheet` redraws the datasheet's plots from the last whole sign-off
run in `build/signoff/klaro`. `make crossings` runs the shortest bench of
every row once at the corner crossings outside the locked corners (the
conversion time in both modes, the drift, loop, startup, core_dc and fine
benches) through the conv bench's conversion helper, and two conversions
after a 10 us supply ramp with en tied to the supply, and `make tables` regenerates the sizing tables and checks them
against the committed ones. `make setup` installs the Python packages, and
gdstk into `$PYTHON_EXE` too, which runs the layout script with KLayout's
module.

The production trim reads the codes of several conversions at Ve = 0 at two or
more trim codes, one `trim,code` row a conversion, and prints the trim code
whose fitted code is closest to zero:

```
python3 trim/klaro_trim.py counts.csv
```

It fails on a garbled row, a saturated code, a code that does not rise with the
trim code, or an offset outside the trim range.

## 5. Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (`klaro_ref`, `klaro_amp`, `klaro_core`, `klaro_restore`) and the top level `klaro` |
| `rtl/` | the controller `klaro_ctrl` and its d_cosim wrapper |
| `tb/` | ngspice decks, the Icarus bench and the command benches |
| `tables/` | gm/ID, V_T and intrinsic delay tables and their generator |
| `trim/` | the production trim script |
| `model/` | the Python model of errors and noise, and the counting model of klaro_ctrl |
| `flow/` | the controller's OpenROAD configuration, constraints and run script |
| `layout/` | one layout script a drawn block, their shared PCell helpers, the fold of the extractions and the layout plot |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plot script, closure runs and the drawn core, corner crossings, design review table, design failure notes |

## 6. Bench CPU time

Every run prints its own CPU time as `cpu_s`: a deck reads its ngspice
process's user and system time from /proc, and a command bench sums its
finished children. `python3 doc/bench_cpu.py build/signoff/klaro` makes the
table from the run folders. The CPU time of each bench in the whole
circuit's sign-off runs of `.ci/run` on clean clones of main 8ba8f61,
8d11a94 and f3dcc5d with an empty HOME is given in the following table. All
three ran the same sessions and gave the same figure for every row, and
every bench ran every session whose figure it prints.

| bench | runs | total, 8ba8f61 (core-minutes) | total, 8d11a94 | total, f3dcc5d | longest run, f3dcc5d |
|---|---|---|---|---|---|
| conv | 3 | 91.0 | 86.6 | 84.7 | 39.1 |
| trim | 30 | 32.0 | 29.8 | 30.9 | 1.17 |
| model | 3 | 8.8 | 9.1 | 8.0 | 3.0 |
| fine | 3 | 8.4 | 8.5 | 7.8 | 3.0 |
| fine_timing | 1 | 7.3 | 8.0 | 7.0 | 7.0 |
| flow | 1 | 4.8 | 5.0 | 4.3 | 4.3 |
| logic | 1 | 0.54 | 0.52 | 0.47 | 0.47 |
| startup | 6 | 0.31 | 0.28 | 0.28 | 0.05 |
| loop | 6 | 0.05 | 0.04 | 0.05 | 0.01 |
| total | 54 | 153.3 | 147.8 | 143.4 | |

A conv run converts at every input and temperature that its corner's rows
need, one ngspice session each: 8 sessions at tt and 6 at ss_cold and
ff_hot. At tt it also runs the model's six block sessions and a fine
conversion at +20 mV, and the fine session alone took 7 core-minutes. The
conv bench starts `KLARO_JOBS` sessions at a time (one a core when the
variable is unset), which `.ci/run` sets to 3 on 8 cores, and starts the
longest first: the fine session, then the +50 mV session at 100 C, which
converts twice. The model bench starts its block sessions together. The
fine sessions run at reltol 3e-4, the coarse ones at 1e-4 (doc/closing.rst,
section 6). The planted faults rerun their rows at every corner and are not
in the table. In 8d11a94 the square_law_width fault's three model runs took
14.0 core-minutes and the other faults of the whole circuit 0.5. Each drawn
block's configuration adds its DRC, LVS and its own bench's runs (the
core's and the restorers' three rings runs took 5.7 core-minutes each), and
the core's and the amplifier's their planted faults (ring_detour 6.0).

The trim bench did the same work in every run listed here and below, and
its CPU time tells the machine's speed: 29.8 core-minutes in 8d11a94
against 26.0 in 4dfbad9, so the machine ran about 15 % slower for the runs
of this table than for 4dfbad9's.

The following table gives the benches of the runs before 8ba8f61, which
had drift, timing, supply and agree benches beside conv. In main 339f303
and 4dfbad9 (marked shared) those benches took 15 sessions of each run from
other benches' runs through a store in the run's folder, and a session
taken that way counts only with the bench that ran it. That sharing was
removed, because a figure that signoff judges must come from its own
bench's run (doc/failures.rst, note 1.43).

| bench | runs | total, 3853e3c (core-minutes) | total, 3ebe4b0 | total, 339f303, shared | total, 4dfbad9, shared | longest run, 4dfbad9 |
|---|---|---|---|---|---|---|
| drift | 3 | 32.8 | 40.5 | 34.5 | 32.1 | 10.8 |
| conv | 3 | 29.0 | 36.5 | 24.3 | 22.9 | 10.0 |
| trim | 30 | 27.3 | 32.9 | 28.1 | 26.0 | 0.91 |
| timing | 6 | 20.6 | 25.9 | 14.8 | 13.9 | 3.8 |
| agree | 1 | 21.0 | 23.5 | 7.0 | 6.4 | 6.4 |
| fine | 3 | 8.2 | 8.9 | 8.1 | 7.2 | 2.8 |
| fine_timing | 1 | 7.8 | 8.0 | 7.4 | 6.5 | 6.5 |
| model | 3 | 7.6 | 9.3 | 8.5 | 8.2 | 3.1 |
| flow | 1 | 4.4 | 4.8 | 4.1 | 3.8 | 3.8 |
| supply | 1 | 2.4 | 3.0 | 0.0 | 0.0 | 0.0 |
| logic | 1 | 0.36 | 0.42 | 0.36 | 0.36 | 0.36 |
| startup | 6 | 0.27 | 0.36 | 0.27 | 0.26 | 0.05 |
| loop | 6 | 0.04 | 0.06 | 0.04 | 0.05 | 0.01 |
| total | 65 | 161.7 | 194.1 | 137.4 | 127.6 | |

In those runs a drift run held three conversions side by side, with a
second conversion in its 100 C session, a conv run three conversions, an
agree run three coarse conversions and one fine conversion beside the
model's block sessions, and the fine sessions ran at a raised priority. The
15 sessions that the shared runs took from other benches took 34
core-minutes in the run of 3ebe4b0.

The wall and CPU time of `.ci/run` on a clean clone with an empty HOME on
8 cores, as `time` reports them, are given in the following table. Every run
listed ended with every configuration SIGNOFF PASS and every planted fault
caught, except where noted.

| main | blocks drawn | wall time | user CPU time | note |
|---|---|---|---|---|
| f25bc5d | core | 26.7 min | 180.0 core-min | |
| aec62d1 | all four | 29.4 min | 195.8 core-min | rings bench at 20 cycles, fine sessions at 1e-4 |
| 3853e3c | all four | 28.8 min | 192.7 core-min | small_compensation's build failed on a race of the kit's PCell library (doc/failures.rst, note 1.42) |
| a531f70 | all four | 30.7 min | 221.0 core-min | a slot for every run |
| 3ebe4b0 | all four | 30.5 min | 228.7 core-min | two slots a core, fine sessions at a raised priority |
| 339f303 | all four | 24.3 min | 168.6 core-min | shared: benches share the sessions that they have in common |
| 4dfbad9 | all four | 22.3 min | 155.8 core-min | shared, as 339f303; fine_timing runs the timing bench's conversion in the fine mode |
| 8ad8493 | all four | 22.9 min | 158.3 core-min | shared, as 4dfbad9; a shared session hands over the files of its deck's wrdata lines |
| 8ba8f61 | all four | 31.7 min | 186.3 core-min | one conv bench a corner, no shared session; klaro.toml -j 6, three conv sessions at a time, blocks -j 1 |
| 8d11a94 | all four | 26.9 min | 182.1 core-min | as 8ba8f61; klaro.toml -j 8, the model bench's block sessions together |
| f3dcc5d | all four | 25.3 min | 174.0 core-min | as 8d11a94, with the wake rule of conv and the crossings in one helper |
| 6da7a7b | all four | 53.0 min | 265.5 core-min | as f3dcc5d, on a machine about twice as slow; SIGNOFF FAIL on klaro.toml, because the conv bench at tt ran past signoff's 30-minute time-out (doc/failures.rst, note 1.45) |
| 5fd442f | all four | 55.4 min | 376.9 core-min | as f3dcc5d, with the conv bench's runs allowed 90 minutes, on a machine about 2.2 times as slow as for f3dcc5d (doc/failures.rst, note 1.46) |

Main 8d11a94 and f3dcc5d met the budget of 28 minutes and 200 core-minutes
of architecture section 5, f3dcc5d with 2.7 minutes and 26 core-minutes to
spare, on a machine about 15 to 19 % slower than for 4dfbad9 (trim 29.8 and
30.9 against 26.0 core-minutes for the same 30 samples). In f3dcc5d the
square_law_width fault's three model runs took 10.9 core-minutes. Main
8ba8f61 did the same sessions in 31.7 minutes (doc/failures.rst, note 1.44).
The machine's speed has moved by up to 20 % between the passing runs of the
same work up to f3dcc5d, so a slow run may still reach the limit. Main
5fd442f did the same sessions on a machine about 2.2 times as slow (trim
67.9 core-minutes, conv 186.1), over the budget (signoff/pending,
ci_time). The crossings of doc/crossings.rst, section 1.6, with the fine
benches at every corner crossing, took 28.8 minutes and 160.6 core-minutes
outside CI, and the fold-form study of doc/closing.rst, section 7, two trim
runs of 30 samples.
