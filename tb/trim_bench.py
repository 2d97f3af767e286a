#!/usr/bin/env python3
# ============================================================================
# trim_bench.py  offset and production trim of one mismatch sample
# ============================================================================
"""Command bench of the offset rows, run once for each mismatch sample.

Ring frequencies come from short transients of klaro_ref, klaro_core and both
restorers, started from the enabled operating point. The production counts at
Ve = 0 are made from those measured frequencies by the fixed-number counting
model (model/counting.py) with random start phases, and the production trim
script picks the code from them.
"""

import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))

import counting  # noqa: E402
import klaro_trim  # noqa: E402
import spice_run  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TESTER_CODES = (8, 16, 24)
CHECK_CODE = 16
STEP_MV = 3.0
CONVERSIONS = 8
MID_CODE = 15.5
SETTLE_US = 0.2
CYCLES = 10
PERIOD_MAX_US = 0.06      # slowest ring that the transient's length allows, 16.7 MHz
PAIR = ("xcore.xpair_p", "xcore.xpair_n")   # pair devices feeding rail_p and rail_n
PAIR_STEPS_MV = (-2.0, 2.0)
SOURCE_KOHM = 30          # feedback divider and reference output impedance
RPPD_OHM_PER_SQ = 260


def deck(header, netlist, runs):
    """One ngspice session: the pair's currents at two inputs, then one transient for each (ve_mv, code)."""
    lines = [
        "* KLARO trim bench",
        f".include {header}",
        f".include {netlist}",
        ".param ve=0 b0=0 b1=0 b2=0 b3=0 b4=1",
        "vdd vdd 0 {vdd}",
        "vvref ref_src 0 0.25",
        "vvin in_src 0 {0.25+ve}",
        f"xrref ref_src vref 0 rppd w=0.5u l={SOURCE_KOHM * 1000 / RPPD_OHM_PER_SQ * 0.5:.2f}u",
        f"xrin in_src vin 0 rppd w=0.5u l={SOURCE_KOHM * 1000 / RPPD_OHM_PER_SQ * 0.5:.2f}u",
        "ven en 0 {vdd}",
        "vt0 trim0 0 {vdd*b0}",
        "vt1 trim1 0 {vdd*b1}",
        "vt2 trim2 0 {vdd*b2}",
        "vt3 trim3 0 {vdd*b3}",
        "vt4 trim4 0 {vdd*b4}",
        "xref vbp vpa vbe vr vtb en vdd 0 klaro_ref",
        "xamp vpa vbe vr vtb en vdd 0 klaro_amp",
        "xcore vin vref vbp trim0 trim1 trim2 trim3 trim4 p4 p5 n4 n5 vdd 0 klaro_core",
        "xrp p4 p5 clk_p vdd 0 klaro_restore",
        "xrn n4 n5 clk_n vdd 0 klaro_restore",
        "xlp clk_p 0 cap_cmim w=2.6u l=2.6u",
        "xln clk_n 0 cap_cmim w=2.6u l=2.6u",
        "* With en high from the start, the operating point holds both rings at their",
        "* metastable point, so node 4 of each ring starts low to kick them.",
        ".ic v(p4)=0 v(n4)=0",
        ".control",
        "set num_threads=1",
    ]
    pair_p, pair_n = (f"@n.{name}.nsg13_lv_pmos[ids]" for name in PAIR)
    lines += ["alterparam b4=1"]
    for ve_mv in PAIR_STEPS_MV:
        lines += [
            f"alterparam ve={ve_mv / 1000}",
            "reset",
            "op",
            f"let i_p = {pair_p}",
            f"let i_n = {pair_n}",
            f'echo "pair {ve_mv} $&i_p $&i_n"',
            "destroy all",
        ]
    stop = SETTLE_US + (CYCLES + 2) * PERIOD_MAX_US
    for ve_mv, code in runs:
        bits = [(code >> k) & 1 for k in range(5)]
        lines += [f"alterparam ve={ve_mv / 1000}"]
        lines += [f"alterparam b{k}={bit}" for k, bit in enumerate(bits)]
        lines += [
            "reset",
            "save vdd clk_p clk_n",
            f"tran 0.2n {stop:.2f}u",
            f"meas tran supply find v(vdd) at={SETTLE_US}u",
            "let half = supply / 2",
        ]
        for ring in ("p", "n"):
            lines += [
                f"meas tran t0_{ring} when v(clk_{ring})=$&half rise=1 from={SETTLE_US}u",
                f"meas tran t1_{ring} when v(clk_{ring})=$&half rise={CYCLES + 1} from={SETTLE_US}u",
                f"let f_{ring} = {CYCLES} / (t1_{ring} - t0_{ring})",
            ]
        lines += [f'echo "ring {ve_mv} {code} $&f_p $&f_n"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, runs):
    done = spice_run.run(folder, name, deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], runs))
    return parse_log(done.stdout + done.stderr, len(runs), done.returncode)


def parse_log(text, expected_runs, returncode=0):
    """The pair balance (mV) and {(ve_mv, code): (f_p, f_n)} from a session's log. Anything missing fails."""
    spice_run.check_log(text, returncode)
    pair = [tuple(map(float, found)) for found in re.findall(r"(?m)^pair (\S+) (\S+) (\S+)$", text)]
    rings = {}
    for ve, code, f_p, f_n in re.findall(r"(?m)^ring (\S+) (\d+) (\S+) (\S+)$", text):
        values = float(f_p), float(f_n)
        if not all(math.isfinite(value) and value > 1e6 for value in values):
            raise RuntimeError(f"ring frequencies {values} at Ve {ve} mV, code {code} are not plausible")
        rings[(float(ve), int(code))] = values
    if len(pair) != len(PAIR_STEPS_MV) or len(rings) != expected_runs:
        raise RuntimeError(f"expected {len(PAIR_STEPS_MV)} pair lines and {expected_runs} ring lines, "
                           f"got {len(pair)} and {len(rings)}")
    return pair_balance(pair), rings


def pair_balance(points):
    """The input (mV) at which the two pair currents are equal, from points (ve_mv, i_p, i_n)."""
    (ve_low, p_low, n_low), (ve_high, p_high, n_high) = sorted(points)[0], sorted(points)[-1]
    if min(p_low, n_low, p_high, n_high) < 1e-6:
        raise RuntimeError("a pair device carries under 1 uA, so the bias is not running")
    low, high = p_low - n_low, p_high - n_high
    if high <= low:
        raise RuntimeError("the pair's current difference does not rise with Ve")
    return ve_low - low * (ve_high - ve_low) / (high - low)


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------
def balance(rings):
    """Slopes of ln(f_p/f_n) against Ve (per mV) and trim code (per step), from the measured runs."""
    def g(key):
        f_p, f_n = rings[key]
        return math.log(f_p / f_n)
    per_mv = (g((STEP_MV, CHECK_CODE)) - g((0.0, CHECK_CODE))) / STEP_MV
    xs = list(TESTER_CODES)
    ys = [g((0.0, code)) for code in xs]
    x_mean, y_mean = sum(xs) / len(xs), sum(ys) / len(ys)
    per_code = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / sum((x - x_mean) ** 2 for x in xs)
    at_mid = y_mean + per_code * (MID_CODE - x_mean)
    return per_mv, per_code, at_mid, g


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    first = [(0.0, code) for code in TESTER_CODES] + [(STEP_MV, CHECK_CODE)]
    pair_mv, rings = simulate(folder, "measure", first)
    per_mv, per_code, at_mid, g = balance(rings)
    if per_mv <= 0 or per_code <= 0:
        raise RuntimeError(f"wrong sign: {per_mv:.4g} per mV, {per_code:.4g} per code")

    # production counts through the counting model
    generator = random.Random(seed)
    rows = ["trim,code"]
    for code in TESTER_CODES:
        f_p, f_n = rings[(0.0, code)]
        for _ in range(CONVERSIONS):
            rows.append(f"{code},{counting.convert(f_p, f_n, generator)}")
    counts = folder / "tester_counts.csv"
    counts.write_text("\n".join(rows) + "\n")
    trimmed = subprocess.run([sys.executable, str(ROOT / "trim" / "klaro_trim.py"), str(counts)],
                             capture_output=True, text=True)
    found = re.search(r"(?m)^trim_code = (\d+)$", trimmed.stdout)
    if trimmed.returncode != 0 or not found:
        raise RuntimeError(f"the trim script failed: {trimmed.stderr.strip()}")
    code = int(found[1])

    # residual at the chosen code, in a new session with the same sample
    pair_again, again = simulate(folder, "residual", [(0.0, code)])
    if not math.isclose(pair_mv, pair_again, rel_tol=1e-6, abs_tol=1e-6):
        raise RuntimeError("the second session drew another mismatch sample")
    f_p, f_n = again[(0.0, code)]

    offset_untrimmed = -at_mid / per_mv
    offset = -math.log(f_p / f_n) / per_mv
    half_range = MID_CODE * per_code / per_mv
    print(f"offset_pair_mv = {pair_mv:.4f}")
    print(f"offset_untrimmed_mv = {offset_untrimmed:.4f}")
    print(f"offset_mv = {offset:.4f}")
    print(f"untrimmed_share = {offset_untrimmed / half_range:.4f}")
    print(f"code = {code}")
    print(f"trim_step_mv = {per_code / per_mv:.4f}")
    return 0


if __name__ == "__main__":
    spice_run.command_bench("trim_bench", main)
