#!/usr/bin/env python3
# ============================================================================
# timing.py  conversion time at the balance point
# ============================================================================
"""Command bench of the conversion time: one whole-circuit conversion at
Ve = 0, the slowest input, at the run's temperature. tb/fine_timing.py runs
the same in the fine mode.

The coarse session is the conv bench's conversion at 0 mV wherever the run's
temperature is its corner's own (ss_cold at 0 C, ff_hot at 100 C), so the two
benches share it (tb/spice_run.py).
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import conversion  # noqa: E402
import spice_run  # noqa: E402

VE_MV = 0


def main(m=conversion.COARSE_M, name=conversion.session_name(VE_MV)):
    """Convert once at Ve = 0 with stop count m in session NAME, and print its figures."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    point = conversion.run(folder, name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], VE_MV,
                           temperature, m=m)
    print(f"code = {point['code']}")
    print(f"ratio_counts = {point['ratio_counts']:.4f}")
    print(f"time_us = {point['time_us']:.4f}")
    return 0


if __name__ == "__main__":
    spice_run.command_bench("timing", main)
