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
| trim[4:0] | input | static trim code; codes 15 and 16 lie one step either side of zero |
| code[7:0] | output | count_p - count_n, two's complement, saturated |
| valid | output | one clk pulse when code is updated |
| busy | output | high from an accepted start until the ring domains are cleared after valid or a time-out |
| ready | output | high 500 clk cycles (10 us) after en and rst_n rose; start is ignored while it is low |
| fault | output | high when the last conversion timed out after 800 clk cycles (16 us); cleared by the next start |

Note that busy stays high for a few clk cycles after valid, until both ring
domains read back cleared, so that a start right after valid always meets
zeroed counters.

## 2. Results

klaro_core is drawn, and every bench of the whole circuit simulates its
extracted netlist (the layout's capacitance, folded back into the schematic's
devices). klaro_ref, klaro_amp and klaro_restore are simulated from their
schematics with estimated wire loads between the blocks. signoff's own table
labels each row of the whole circuit "on the schematic" because those three
blocks are not drawn. The figures are from the sign-off runs inside `.ci/run`
on a clean clone of main 3c8549e with an empty HOME, on 2026-12-23:
`signoff run signoff/klaro.toml` ended SIGNOFF OPEN, with only the rows of the
unbuilt model and flow open, and `signoff run signoff/klaro_core.toml` ended
SIGNOFF PASS. Rows not met or not built yet are listed in `signoff/pending`.

The specification's rows are given in the following table, with the worst case
over corners, temperatures and mismatch samples.

| row | limit | worst | where |
|---|---|---|---|
| drift_p50, code spread at Ve = +50 mV over 0, 50, 100 C | at most 3 counts | 1 | tt, ss_cold |
| drift_p50_extracted (stretch) | at most 1 count | 1 | tt |
| offset_trimmed, after the production trim | within +-2 mV | -0.186 mV | tt, sample 16 of 30 |
| trim_range, sigma of untrimmed offset over the half-range | at most 0.25 | 0.062 | tt, 30 samples |
| offset_untrimmed, sigma (reported) | none | 0.251 mV | tt, 30 samples |
| monotonic, smaller step of count(0) - count(-60 mV) and count(+50 mV) - count(0) | at least 1 | 44 counts | ff_hot |
| conversion_time at the balance point, 0 and 100 C | at most 12 us | 10.52 us | ss_cold, 100 C |
| lsb_typical, count(+50 mV) - count(-60 mV) | at least 55 | 100 counts | tt |
| lsb_corners, count(+50 mV) - count(-60 mV) | at least 36 | 96 counts | ff_hot |
| supply_current, 1.2 V, 27 C | at most 200 uA | 102.3 uA | tt |
| bias_loop_pm, 0 and 100 C | at least 60 deg | 70.9 deg | ff_hot, 0 C |
| bias_startup, 0 and 100 C | at most 10 us | 0.53 us | ss_cold, 100 C |
| logic_bench failures, logic_reset unknown outputs | 0 | 0 | Icarus |
| trim_share (own), untrimmed offset over the half-range, every sample | -1 to +1 | -0.127 | tt, sample 21 of 30 |
| model_monotonic, model_agreement | | not built | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | | not built | pending |

The drawn core's own rows, from its extracted netlist with klaro_ref,
klaro_amp and both restorers as schematic fixtures, are given in the following
table.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lsb_typical, lsb_corners: span_counts | at least 55 (tt), 36 | 100.6 | 105.8 | 96.0 |
| balance_point (own): code_est_0 | -0.85 to +1.15 counts | 0.153 | 0.152 | 0.151 |
| drc, lvs | no error, match | passed | | |

The conversions of the conv bench and the codes of the drift bench are given in
the following table (trim code 16, whole circuit with the controller in Icarus).

| corner | code at -60 / 0 / +50 mV | time at 0 mV | drift codes at 0 / 50 / 100 C | ring ratio change |
|---|---|---|---|---|
| tt | -54 / 0 / 46 | 6.54 us | 47 / 47 / 48 | 0.45 counts |
| ss_cold | -56 / 0 / 50 | 6.86 us | 49 / 49 / 48 | 0.82 counts |
| ff_hot | -51 / 1 / 45 | 7.54 us | 45 / 45 / 45 | 0.39 counts |

The headroom run of design review R7 (`signoff sim signoff/klaro.toml core_dc
--corner CORNER` on the extracted core, the core and both restorers on the real
bias, Ve = +-60 mV, worst of both inputs) gives the margins in the following
table.

| corner | tail V_SD - V_DSsat (at least 50 mV) | pair V_SD - V_DSsat (at least 0) | V_G + abs(V_TP) - rail (at least 50 mV) | slow rail - V_TN of restorer (at least 100 mV) |
|---|---|---|---|---|
| tt | 282.7 mV | 62.1 mV | 84.1 mV | 186.2 mV |
| ss_cold | 104.6 mV | 67.3 mV | 79.6 mV | 193.3 mV |
| ff_hot | 519.3 mV | 54.6 mV | 115.9 mV | 150.1 mV |

The gain near Ve = 0 is about 1.1 counts per mV, because the pair runs at a gm/ID
of 12 with a 125 mV overdrive. The trim step is 0.26 mV over a half-range of
4.1 mV. The supply current of 102.3 uA is 82.3 uA measured on the analog blocks
plus the 20 uA budgeted for the controller, which runs in Icarus and draws
nothing in the simulation, until the flow's power report replaces that
estimate. The runs that closed the corners and drew the core are recorded in
`doc/closing.rst`, the runs at corner crossings outside CI in
`doc/crossings.rst`, and the design review findings with their tests in
`doc/design_review.rst`.

![Layout of klaro_core, 185.3 um x 59.0 um](doc/klaro_core_layout.png)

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
| `signoff/klaro_core.limits.toml` | the locked rows of the drawn core, an unchanged copy |
| `signoff/klaro_core.toml` | the drawn core (kind analog): DRC, LVS, extraction, the rings bench and the project's own row |
| `signoff/pending` | every row not met and every part not built yet, with its reason |
| `tests/faults/` | planted bugs, each a patch that the sign-off applies to a copy and must catch |

klaro_core has its layout and its folded extraction in both configurations, so
every bench of the whole circuit simulates the extracted core. The other blocks
are simulated from their schematics. The project adds the rows in the following
table to the locked ones.

| row | configuration | figure | limit | reason |
|---|---|---|---|---|
| trim_share | klaro.toml | untrimmed offset over the trim half-range, every sample | -1 to +1 | trim_range judges a sigma, which leaves out the mean and any single sample |
| balance_point | klaro_core.toml | rings.code_est_0, the code estimate at Ve = 0 | -0.85 to +1.15 counts | a ring asymmetry cancels in the span and shows only here; the schematic reads 0.15 |

Three planted faults are built so far. The bias amplifier's compensation
capacitor drawn at a tenth of its area must fail bias_loop_pm, counter_n left
without its preset must fail the logic bench, and node p3 of ring_p routed the
long way round the drawn core must fail balance_point. The circuit fault that
moves a figure of the model waits for the model.

## 4. Set-up and use

On a fresh machine of the project's kind (with ngspice, Icarus Verilog, the IHP
kit under `$PDK_ROOT` and `signoff` installed), each of these two commands does
all the set-up it needs:

```
make sweep     # conversions at Ve = -60, 0 and +50 mV at the typical corner
make test      # the project's unit tests
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.
`make layout` draws the core into `build/gds/klaro_core.gds`, `make extract`
extracts it and folds the extraction back into the schematic's devices
(`build/extracted/klaro_core_folded.spice`), and `make plot` redraws
`doc/klaro_core_layout.png`. `make crossings` runs the timing, drift, loop,
startup and core_dc benches once at the corner crossings outside the locked
corners, and `make tables` regenerates the sizing tables and checks them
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
| `layout/` | the core's layout script, the fold of its extraction and the layout plot |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | closure runs and the drawn core, corner crossings, design review table, design failure notes |

## 6. Bench CPU time

The CPU time of each bench in the same sign-off run of the whole circuit is
given in the following table. Every run prints its own CPU time as `cpu_s`: a
deck reads its ngspice process's user and system time from /proc, and a command
bench sums its finished children. `python3 doc/bench_cpu.py build/signoff/klaro`
makes the table from the run folders.

| bench | runs | total (core-minutes) | longest run (core-minutes) |
|---|---|---|---|
| drift | 3 | 57.4 | 21.5 |
| trim | 30 | 54.7 | 2.1 |
| timing | 6 | 44.1 | 10.7 |
| conv | 3 | 35.7 | 13.3 |
| supply | 1 | 4.6 | 4.6 |
| logic | 1 | 0.6 | 0.6 |
| startup | 6 | 0.3 | 0.05 |
| loop | 6 | under 0.1 | under 0.02 |
| total | 56 | 197.4 | |

A drift run holds three conversions side by side, each in its own ngspice
session. The drawn core's configuration adds its DRC, LVS, three rings runs of
7.2 core-minutes in all, and the ring_detour fault, which extracts the faulted
layout and runs the rings bench again at every corner. The whole circuit's
benches run at reltol 1e-4 (doc/closing.rst, section 1), which costs about 1.7
times the CPU time of the first cut's 1e-3. `.ci/run` on a clean clone of main
3c8549e with an empty HOME took 29.0 minutes of wall time (1740 s, 211 minutes
of user CPU time) on 8 cores, with the two configurations side by side, and
caught the three planted faults. An earlier run with 6 cores given to the
whole circuit took 34.6 minutes.
