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

RESULTS_SECTION

## 3. Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs
and does not contain. Only a run whose last line reads `SIGNOFF PASS` is signed
off. A run that ends `SIGNOFF OPEN` has every failure on the pending list.

| file | content |
|---|---|
| `signoff/klaro.limits.toml` | the locked rows and corners of the specification, an unchanged copy |
| `signoff/klaro.toml` | the configuration: leaf blocks, benches, simulator options |
| `signoff/pending` | every row not met and every part not built yet, with its reason |

## 4. Set-up and use

On a fresh machine of the project's kind (with ngspice, Icarus Verilog, the IHP
kit under `$PDK_ROOT` and `signoff` installed), each of these two commands does
all the set-up it needs:

```
make sweep     # conversions at Ve = -60, 0 and +50 mV at the typical corner
make test      # the project's unit tests
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.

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

CPU_TABLE
