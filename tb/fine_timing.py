#!/usr/bin/env python3
# ============================================================================
# fine_timing.py  one fine conversion at the balance point
# ============================================================================
"""Command bench of the fine conversion time: one whole-circuit session in the
fine mode at Ve = 0, at the header's temperature.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import conversion  # noqa: E402
import spice_run  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    point = conversion.run(folder, "fine_timing", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], 0,
                           m=conversion.FINE_M)
    print(f"code = {point['code']}")
    print(f"ratio_counts = {point['ratio_counts']:.4f}")
    print(f"time_us = {point['time_us']:.4f}")
    return 0


if __name__ == "__main__":
    spice_run.command_bench("fine_timing", main)
