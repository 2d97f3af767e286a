#!/usr/bin/env python3
# ============================================================================
# conv.py  whole-circuit conversions at -60, 0 and +50 mV
# ============================================================================
"""Command bench of the transfer rows. Each input gets its own whole-circuit
session, the three run side by side, and each code is printed as its session
ends.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import conversion  # noqa: E402
import drift  # noqa: E402
import spice_run  # noqa: E402

INPUTS_MV = {"m60": -60, "0": 0, "p50": 50}


def figures(points):
    """The transfer rows' figures from {Ve in mV: session figures} at -60, 0 and +50 mV."""
    if set(points) != set(INPUTS_MV.values()):
        raise RuntimeError(f"conversions at {sorted(points)} mV, expected {sorted(INPUTS_MV.values())}")
    codes = {tag: points[ve_mv]["code"] for tag, ve_mv in INPUTS_MV.items()}
    result = {f"count_{tag}": code for tag, code in codes.items()}
    result["step_min"] = min(codes["0"] - codes["m60"], codes["p50"] - codes["0"])
    result["span_counts"] = codes["p50"] - codes["m60"]
    result["time_us"] = max(point["time_us"] for point in points.values())
    return result


def conversions(ve_mv, temperature):
    """Conversions of the session at one input: two where it is the drift bench's wake session."""
    return 2 if (ve_mv, temperature) == (drift.VE_MV, drift.WAKE_TEMPERATURE) else 1


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # The temperature is stated in the deck, so that a bench at another
    # corner's temperature that converts at the same input shares the session
    # (tb/spice_run.py). At +50 mV and 100 C the session converts a second
    # time, as the drift bench's wake session does, and shares it; the second
    # code is not read here.
    temperature = float(os.environ["SIGNOFF_TEMP"])

    points = {}
    with ThreadPoolExecutor(len(INPUTS_MV)) as pool:
        jobs = {pool.submit(conversion.run, folder, conversion.session_name(ve_mv), header, netlist, ve_mv,
                            temperature, conversions(ve_mv, temperature)): ve_mv
                for ve_mv in INPUTS_MV.values()}
        for job in as_completed(jobs):
            ve_mv = jobs[job]
            points[ve_mv] = job.result()
            print(f"conv: {ve_mv} mV gives code {points[ve_mv]['code']} in {points[ve_mv]['time_us']:.3f} us",
                  flush=True)

    for name, value in figures(points).items():
        print(f"{name} = {value:.4f}" if name == "time_us" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    spice_run.command_bench("conv", main)
