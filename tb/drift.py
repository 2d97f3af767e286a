#!/usr/bin/env python3
# ============================================================================
# drift.py  code drift at Ve = +50 mV over temperature
# ============================================================================
"""Command bench of the drift row: one whole-circuit conversion at each of
0, 50 and 100 C, each in its own session, side by side. The 100 C session
converts a second time as soon as busy falls, and the difference of its two
codes is the wake-up's code step.
"""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import conversion
import spice_run

TEMPERATURES = (0, 50, 100)
VE_MV = 50
WAKE_TEMPERATURE = 100


def run(folder, header, netlist, temperature):
    conversions = 2 if temperature == WAKE_TEMPERATURE else 1
    return conversion.run(folder, f"drift_{temperature}c", header, netlist, VE_MV, temperature, conversions)


def spread(values):
    return max(values) - min(values)


def wake_code_step(point):
    """Size of the change from the first code after the wake to the next one."""
    return abs(point["code_next"] - point["code"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    with ThreadPoolExecutor(len(TEMPERATURES)) as pool:
        points = list(pool.map(lambda temperature: run(folder, header, netlist, temperature), TEMPERATURES))
    for temperature, point in zip(TEMPERATURES, points):
        print(f"code_{temperature}c = {point['code']}")
        print(f"ratio_{temperature}c = {point['ratio_counts']:.3f}")
    print(f"count_change = {spread([point['code'] for point in points])}")
    print(f"ratio_change_counts = {spread([point['ratio_counts'] for point in points]):.3f}")
    wake = points[TEMPERATURES.index(WAKE_TEMPERATURE)]
    print(f"code_next_{WAKE_TEMPERATURE}c = {wake['code_next']}")
    print(f"wake_code_step = {wake_code_step(wake)}")
    return 0


if __name__ == "__main__":
    spice_run.command_bench("drift", main)
