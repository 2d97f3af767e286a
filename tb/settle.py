# ============================================================================
# settle.py  Start-up settling time from tail current traces
# ============================================================================
"""Settling time of a start-up trace, measured from a given moment.

A case's settling time runs from the moment its supply or enable has
settled to the last exit of the trace from its band around the final
value, and is 0 when the trace is already inside the band then.

    python3 settle.py --case 1us ramp_1us.dat 1.1e-6 --case en en.dat 5e-6

Each trace file holds time in its first column and the current in its
second (ngspice wrdata). The script prints settle_NAME_us for each case
and settle_us, the worst case.
"""

import argparse
import math
import sys

BAND = 0.01
FINAL_WINDOW = 1e-6
STABLE = 0.001
FLOOR = 1e-6


class TraceError(Exception):
    """A trace that cannot be judged."""


def load_trace(path):
    """Return (time, value) lists from a wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}") from error

    time, value = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise TraceError(f"{path}:{number}: fewer than two columns")
        try:
            point = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise TraceError(f"{path}:{number}: not a number") from error
        if not all(math.isfinite(x) for x in point):
            raise TraceError(f"{path}:{number}: not finite")
        if time and point[0] < time[-1]:
            raise TraceError(f"{path}:{number}: time goes backwards")
        time.append(point[0])
        value.append(point[1])
    if len(time) < 3:
        raise TraceError(f"{path}: fewer than three points")
    return time, value


def final_value(time, value, window=FINAL_WINDOW, stable=STABLE, floor=FLOOR):
    """Mean of the last window, which must hold still and exceed the floor."""
    start = time[-1] - window
    tail = [v for t, v in zip(time, value) if t >= start]
    if len(tail) < 2 or time[0] > start:
        raise TraceError("trace shorter than its final window")
    final = sum(tail) / len(tail)
    if abs(final) < floor:
        raise TraceError(f"final value {final:.3g} below the floor {floor:.3g}")
    if max(abs(v - final) for v in tail) > stable * abs(final):
        raise TraceError("trace still moving at its end")
    return final


def settle_time(time, value, settled_at, band=BAND, **final_options):
    """Seconds from settled_at to the last exit from the band, at least 0."""
    if not time[0] <= settled_at < time[-1]:
        raise TraceError(f"moment {settled_at:.3g} s outside the trace")
    final = final_value(time, value, **final_options)
    limit = band * abs(final)

    last_out = None
    for index, point in enumerate(value):
        if abs(point - final) > limit:
            last_out = index
    if last_out is None:
        return 0.0
    if last_out + 1 == len(time):
        raise TraceError("trace ends outside its band")

    # interpolate the crossing into the band
    t0, t1 = time[last_out], time[last_out + 1]
    d0 = abs(value[last_out] - final) - limit
    d1 = abs(value[last_out + 1] - final) - limit
    crossing = t0 if d0 == d1 else t0 + (t1 - t0) * d0 / (d0 - d1)
    return max(0.0, crossing - settled_at)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--case", nargs=3, action="append", required=True,
                        metavar=("NAME", "TRACE", "SETTLED_S"))
    parser.add_argument("--floor", type=float, default=FLOOR,
                        help="smallest final value that counts as running")
    args = parser.parse_args(argv)

    results = {}
    try:
        for name, path, settled in args.case:
            time, value = load_trace(path)
            results[name] = settle_time(time, value, float(settled),
                                        floor=args.floor)
    except (TraceError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    for name, seconds in results.items():
        print(f"settle_{name}_us = {seconds * 1e6:.4f}")
    print(f"settle_us = {max(results.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
