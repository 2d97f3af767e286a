#!/usr/bin/env python3
# ============================================================================
# fine_timing.py  one fine conversion at the balance point
# ============================================================================
"""Command bench of the fine conversion time: one whole-circuit conversion at
Ve = 0 in the fine mode, at the run's temperature.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import conversion  # noqa: E402
import spice_run  # noqa: E402

VE_MV = 0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    point = conversion.run(folder, "fine_timing", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           VE_MV, temperature, m=conversion.FINE_M)
    print(f"code = {point['code']}")
    print(f"ratio_counts = {point['ratio_counts']:.4f}")
    print(f"time_us = {point['time_us']:.4f}")
    return 0


if __name__ == "__main__":
    spice_run.command_bench("fine_timing", main)
