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

Every figure below is from the schematic (SPICE netlists with estimated wire
loads, no extracted layout). The sign-off figures are from the whole sign-off run
`signoff run signoff/klaro.toml -j 6` of 2026-12-23 (verdict SIGNOFF OPEN, with
only the rows of the unbuilt model and flow open). Rows not met or not built yet
are listed in `signoff/pending`.

The specification's rows are given in the following table, with the worst case
over corners, temperatures and mismatch samples.

| row | limit | worst | where |
|---|---|---|---|
| drift_p50, code spread at Ve = +50 mV over 0, 50, 100 C | at most 3 counts | 1 | ff_hot |
| offset_trimmed, after the production trim | within +-2 mV | 0.363 mV | tt, sample 27 of 30 |
| trim_range, sigma of untrimmed offset over the half-range | at most 0.25 | 0.031 | tt, 30 samples |
| offset_untrimmed, sigma (reported) | none | 0.251 mV | tt, 30 samples |
| monotonic, smaller step of count(0) - count(-60 mV) and count(+50 mV) - count(0) | at least 1 | 42 counts | ff_hot |
| conversion_time at the balance point, 0 and 100 C | at most 12 us | 9.84 us | ss_cold, 100 C |
| lsb_typical, count(+50 mV) - count(-60 mV) | at least 55 | 97 counts | tt |
| lsb_corners, count(+50 mV) - count(-60 mV) | at least 36 | 93 counts | ff_hot |
| supply_current, 1.2 V, 27 C | at most 200 uA | 103.6 uA | tt |
| bias_loop_pm, 0 and 100 C | at least 60 deg | 70.9 deg | ff_hot, 0 C |
| bias_startup, 0 and 100 C | at most 10 us | 0.53 us | ss_cold, 100 C |
| logic_bench failures, logic_reset unknown outputs | 0 | 0 | Icarus |
| model_monotonic, model_agreement | | not built | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | | not built | pending |

The conversions of the conv bench and the codes of the drift bench are given in
the following table (trim code 16, whole circuit with the controller in Icarus).

| corner | code at -60 / 0 / +50 mV | time at 0 mV | drift codes at 0 / 50 / 100 C | ring ratio change |
|---|---|---|---|---|
| tt | -52 / 0 / 45 | 6.06 us | 46 / 46 / 46 | 0.46 counts |
| ss_cold | -54 / 0 / 49 | 6.36 us | 48 / 48 / 48 | 0.78 counts |
| ff_hot | -50 / 1 / 43 | 6.98 us | 43 / 44 / 44 | 0.40 counts |

The headroom run of design review R7 (`signoff sim signoff/klaro.toml core_dc`,
the core and both restorers on the real bias, Ve = +-60 mV, worst of both
inputs) gives the margins in the following table.

| corner | tail V_SD - V_DSsat (at least 50 mV) | pair V_SD - V_DSsat (at least 0) | V_G + abs(V_TP) - rail (at least 50 mV) | slow rail - V_TN of restorer (at least 100 mV) |
|---|---|---|---|---|
| tt | 282.7 mV | 60.8 mV | 82.8 mV | 188.5 mV |
| ss_cold | 104.6 mV | 66.1 mV | 78.4 mV | 195.4 mV |
| ff_hot | 519.2 mV | 53.1 mV | 114.3 mV | 152.7 mV |

The gain near Ve = 0 is about 1.1 counts per mV, because the pair runs at a gm/ID
of 12 with a 125 mV overdrive. The supply current of 103.6 uA is 83.6 uA measured
on the analog blocks plus the 20 uA budgeted for the controller, which runs in
Icarus and draws nothing in the simulation, until the flow's power report
replaces that estimate. Runs at corner crossings outside CI are recorded in
`doc/crossings.rst`, and the design review findings with their tests in
`doc/design_review.rst`.

![CTAT tail against temperature](doc/tail_current.png)

## 3. Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs
and does not contain. Only a run whose last line reads `SIGNOFF PASS` is signed
off. A run that ends `SIGNOFF OPEN` has every failure on the pending list.

| file | content |
|---|---|
| `signoff/klaro.limits.toml` | the locked rows and corners of the specification, an unchanged copy |
| `signoff/klaro.toml` | the configuration: leaf blocks, benches, simulator options |
| `signoff/pending` | every row not met and every part not built yet, with its reason |
| `tests/faults/` | planted bugs, each a patch that the sign-off applies to a copy and must catch |

Two planted faults are built so far. The bias amplifier's compensation
capacitor drawn at a tenth of its area must fail bias_loop_pm, and counter_n
left without its preset must fail the logic bench. The circuit fault that moves
a figure of the model and the layout fault wait for the model and the layout.

## 4. Set-up and use

On a fresh machine of the project's kind (with ngspice, Icarus Verilog, the IHP
kit under `$PDK_ROOT` and `signoff` installed), each of these two commands does
all the set-up it needs:

```
make sweep     # conversions at Ve = -60, 0 and +50 mV at the typical corner
make test      # the project's unit tests
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.
`make crossings` runs the timing, drift, loop and startup benches once at the
corner crossings outside the locked corners (about 50 core-minutes), and
`make tables` regenerates the sizing tables and checks them against the
committed ones.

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
| `ip/` | one SPICE subcircuit a block (`klaro_ref`, `klaro_core`, `klaro_restore`) and the top level `klaro` |
| `rtl/` | the controller `klaro_ctrl` and its d_cosim wrapper |
| `tb/` | ngspice decks, the Icarus bench and the command benches |
| `tables/` | gm/ID, V_T and intrinsic delay tables and their generator |
| `trim/` | the production trim script |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, own inputs in `tests/cases/` |
| `doc/` | design review table and design failure notes |

## 6. Bench CPU time

The CPU time of each bench in the same sign-off run is given in the following
table. Each run is one ngspice or Python process on one core; its time is taken
from the first and last file times of its run folder, so it is the run's wall
time on a shared machine and an upper bound of its CPU time.

| bench | runs | total (core-minutes) | longest run (minutes) |
|---|---|---|---|
| conv | 3 | 19.1 | 7.1 |
| timing | 6 | 23.8 | 5.4 |
| drift | 3 | 33.7 | 12.5 |
| supply | 1 | 2.3 | 2.3 |
| trim | 30 | 43.1 | 1.7 |
| startup | 6 | 0.2 | 0.05 |
| loop | 6 | under 0.1 | under 0.05 |
| logic | 1 | 0.4 | 0.4 |
| total | 56 | 122.8 | |

The whole run took 22.9 minutes of wall time on 8 cores with `-j 6` (121 minutes
of user CPU time), against the architecture's budget of 200 core-minutes. In CI,
`.ci/run` on a clean clone with an empty HOME took 16.2 minutes of wall time
(974 s, 112 minutes of user CPU time) on 8 cores, with the two planted faults,
which rerun only the loop bench and the logic bench and both were caught.
