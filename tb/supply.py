#!/usr/bin/env python3
# ============================================================================
# supply.py  average supply current with the rings running
# ============================================================================
"""Command bench of the supply current: the analog supply current averaged
from 12.5 to 14.5 us, inside the first conversion at Ve = 0, plus the
controller's allowance.

The controller runs in Icarus and draws nothing in the transistor runs, so its
allowance is added. The flow bench reads 68.5 uA at typical during
conversions, and the flow_logic_current row holds that figure at or below the
80 uA added here.

The session is the conv bench's conversion at 0 mV at the same corner, so the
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
LOGIC_UA = 80


def figures(point):
    """The supply rows' figures from one conversion session's figures."""
    if "idd_analog_ua" not in point:
        raise RuntimeError("the session ended before the supply current's window")
    analog = point["idd_analog_ua"]
    if not analog > 0:
        raise RuntimeError(f"the analog supply current {analog} uA is not a current drawn from the supply")
    return {"idd_analog_ua": analog, "idd_ua": analog + LOGIC_UA}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    point = conversion.run(folder, conversion.session_name(VE_MV), os.environ["SIGNOFF_HEADER"],
                           os.environ["SIGNOFF_NETLIST"], VE_MV, temperature)
    for name, value in figures(point).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    spice_run.command_bench("supply", main)
