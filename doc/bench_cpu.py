#!/usr/bin/env python3
# ============================================================================
# bench_cpu.py  CPU time of each bench in a sign-off run
# ============================================================================
"""Print the runs, total core-minutes and longest run of each bench of a
finished sign-off run (signoff run signoff/klaro.toml).

Every run prints its own CPU time as cpu_s. report.json and values.csv hold
only the rows' figures, so the runs are read from their logs under
spec/BENCH/RUN/, run.log for a deck and command.log for a command.

    python3 doc/bench_cpu.py [build/signoff/klaro]
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGS = ("run.log", "command.log")


class CpuError(ValueError):
    """A report or run log that does not give one CPU time for every run."""


def read_runs(folder):
    """{bench: {run: cpu_s}} of a sign-off folder."""
    folder = Path(folder)
    report = folder / "report.json"
    if not report.is_file():
        raise CpuError(f"no {report}: run the sign-off first")
    try:
        checks = json.loads(report.read_text())["checks"]
    except (ValueError, KeyError) as error:
        raise CpuError(f"{report} is not a sign-off report: {error}") from None
    if "spec" not in checks:
        raise CpuError(f"{report} holds no spec check, so its benches were not run")

    runs = {}
    for run in sorted(path for path in folder.glob("spec/*/*") if path.is_dir()):
        logs = [run / name for name in LOGS if (run / name).is_file()]
        if len(logs) != 1:
            raise CpuError(f"{run} holds {len(logs)} of {' and '.join(LOGS)}, not one")
        runs.setdefault(run.parent.name, {})[run.name] = cpu_seconds(logs[0])
    if not runs:
        raise CpuError(f"no runs under {folder / 'spec'}")
    return runs


def cpu_seconds(log):
    found = re.findall(r"(?m)^cpu_s = (\S+)$", log.read_text(errors="replace"))
    if len(found) != 1:
        raise CpuError(f"{log} prints cpu_s {len(found)} times, not once")
    try:
        seconds = float(found[0])
    except ValueError:
        raise CpuError(f"{log}: cpu_s = {found[0]} is not a number") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise CpuError(f"{log}: cpu_s = {found[0]} is not a CPU time")
    return seconds


def summarise(runs):
    """(bench, runs, core-minutes, longest run in minutes), largest total first."""
    rows = [(bench, len(times), sum(times.values()) / 60, max(times.values()) / 60) for bench, times in runs.items()]
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def table(rows):
    lines = [f"{'bench':<12} {'runs':>5} {'core-min':>10} {'longest-min':>12}"]
    lines += [f"{bench:<12} {count:>5} {total:>10.2f} {longest:>12.2f}" for bench, count, total, longest in rows]
    lines.append(f"{'all':<12} {sum(row[1] for row in rows):>5} {sum(row[2] for row in rows):>10.2f} "
                 f"{max(row[3] for row in rows):>12.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "signoff" / "klaro"))
    args = parser.parse_args(argv)
    try:
        rows = summarise(read_runs(args.folder))
    except (CpuError, OSError) as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
