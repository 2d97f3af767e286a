#!/usr/bin/env python3
# ============================================================================
# fine_timing.py  one fine conversion at the balance point
# ============================================================================
"""Command bench of the fine conversion time: the timing bench's conversion at
Ve = 0 in the fine mode, at the run's temperature.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import conversion  # noqa: E402
import spice_run  # noqa: E402
import timing  # noqa: E402

if __name__ == "__main__":
    spice_run.command_bench("fine_timing", lambda: timing.main(m=conversion.FINE_M, name="fine_timing"))
