# ============================================================================
# counting.py  fixed-number counting model of klaro_ctrl
# ============================================================================
"""Code of one fixed-number conversion from two ring frequencies and a start phase.

Counter_p starts on a ring_p edge, which is the time origin. Counter_n is preset
to the edges lost in its start synchroniser, so it counts as if it had started
at the origin, and its first edge falls at phase / f_n. Both counters stop when
the first reaches m, 128 in the coarse mode and 512 in the fine mode. The stop
synchronisers add the same number of own edges to both, which cancels in the
difference. When ring_n ends the window, count_p is cut inside its own cycle
and reads low by half a count on average, so the controller adds one count, and
so does this model. The code saturates to 8 bits in both modes.
"""

import math

COARSE_M = 128
FINE_M = 512
STOP_COUNTS = (COARSE_M, FINE_M)
CODE_MIN, CODE_MAX = -128, 127


def check_stop_count(m):
    if type(m) is not int or m not in STOP_COUNTS:
        raise ValueError(f"m must be one of the stop counts {STOP_COUNTS}, got {m!r}")


def code(f_p, f_n, phase, m=COARSE_M):
    """count_p - count_n, saturated, for ring frequencies in Hz and a ring_n phase in (0, 1)."""
    check_stop_count(m)
    if not (f_p > 0 and f_n > 0 and math.isfinite(f_p) and math.isfinite(f_n)):
        raise ValueError(f"ring frequencies must be positive and finite, got {f_p!r}, {f_n!r}")
    if not 0 < phase < 1:
        raise ValueError(f"phase must lie in (0, 1), got {phase!r}")
    if f_p >= f_n:
        stop = m / f_p
        count_n = math.floor(stop * f_n - phase) + 1
        value = m - count_n
    else:
        stop = (m - 1 + phase) / f_n
        value = math.floor(stop * f_p) - m + 1
    return max(CODE_MIN, min(CODE_MAX, value))


def convert(f_p, f_n, generator, m=COARSE_M):
    """One conversion with a random ring_n phase drawn from a seeded random.Random."""
    check_stop_count(m)
    phase = generator.random()
    while phase == 0.0:
        phase = generator.random()
    return code(f_p, f_n, phase, m)
