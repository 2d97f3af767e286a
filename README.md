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

## 1. Results

The table below gives the figures of the specification's rows as measured so far.
Every figure is from the schematic (SPICE netlists with estimated wire loads, no
extracted layout) and names the run that made it. Rows that are not met or not
built yet are listed in `signoff/pending`.

RESULTS_TABLE

## 2. Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs
and does not contain. Only a run whose last line reads `SIGNOFF PASS` is signed
off. A run that ends `SIGNOFF OPEN` has every failure on the pending list.

| file | content |
|---|---|
| `signoff/klaro.limits.toml` | the locked rows and corners of the specification, an unchanged copy |
| `signoff/klaro.toml` | the configuration: leaf blocks, benches, simulator options |
| `signoff/pending` | every row not met and every part not built yet, with its reason |

## 3. Set-up and use

On a fresh machine of the project's kind (with ngspice, Icarus Verilog, the IHP
kit under `$PDK_ROOT` and `signoff` installed), each of these two commands does
all the set-up it needs:

```
make sweep     # conversions at Ve = -60, 0 and +50 mV at the typical corner
make test      # the project's unit tests
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.

## 4. Files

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

## 5. Bench CPU time

CPU_TABLE
