#!/usr/bin/env python3
# ============================================================================
# plot_tail.py  tail current against temperature plot
# ============================================================================
"""Draw doc/tail_current.png: the tail current the core needs for a constant
ring ratio at Ve = +50 mV, and the tail that klaro_ref gives, both at tt.

The needed currents are from a bisection of the core_rings deck's tail current
(tt, 8 steps at each temperature); the realised ones are the mean core tail of
the ratio_temp deck at tt (schematic).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TEMPERATURES_C = (0, 27, 50, 100)
NEEDED_UA = (47.8, 40.0, 34.2, 23.7)
FIRST_BIAS_UA = (47.13, 40.43, 34.45, 21.07)
RETUNED_BIAS_UA = (47.13, 40.00, 33.76, 22.81)


def main():
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(TEMPERATURES_C, NEEDED_UA, "k-o", label="needed for a constant ring ratio")
    axis.plot(TEMPERATURES_C, FIRST_BIAS_UA, "--s", label="klaro_ref, first cut")
    axis.plot(TEMPERATURES_C, RETUNED_BIAS_UA, "-^", label="klaro_ref, retuned")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("tail current I_T (uA)")
    axis.set_title("CTAT tail at tt, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(Path(__file__).resolve().parent / "tail_current.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
