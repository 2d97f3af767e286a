#!/usr/bin/env python3
# ============================================================================
# logic.py  Icarus testbench run of klaro_ctrl
# ============================================================================
"""Compile and run the klaro_ctrl testbench, then print its two figures and
the CPU time of both steps.

Nothing is printed on stdout unless both figures were read cleanly, so a
broken build or run can never pass as a result.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import spice_run  # noqa: E402

BUILD = ROOT / "build" / "logic"
SOURCES = ("rtl/klaro_ctrl.sv", "tb/klaro_ctrl_tb.sv")
TOP = "klaro_ctrl_tb"
SEED = 1
FIGURES = ("failures", "unknown_outputs")

# A hung simulation is ended here. The testbench bounds every wait by clock
# cycles, and a full run takes about 30 s.
RUN_LIMIT_S = 900


class FigureError(ValueError):
    """The testbench output does not hold both figures exactly once."""


def parse_figures(text):
    """Return {name: count} for the two figure lines of the testbench output."""
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        for name in FIGURES:
            if not re.match(rf"{name}\b", stripped):
                continue
            match = re.fullmatch(rf"{name}\s*=\s*(\d+)", stripped)
            if match is None:
                raise FigureError(f"garbled figure line: {line!r}")
            if name in found:
                raise FigureError(f"{name} printed twice")
            found[name] = int(match.group(1))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FigureError(f"missing figure line: {', '.join(missing)}")
    return found


def main(runner=subprocess.run):
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{TOP}.vvp"
    log = BUILD / f"{TOP}.log"

    # Compile
    compile_command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image), *SOURCES]
    try:
        built = runner(compile_command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        print(f"logic: cannot run iverilog: {error}", file=sys.stderr)
        return 1
    if built.returncode != 0:
        print(built.stdout + built.stderr, file=sys.stderr)
        print("logic: compilation failed", file=sys.stderr)
        return 1

    # Simulate
    run_command = ["vvp", "-n", str(image), f"+seed={SEED}"]
    try:
        ran = runner(run_command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: simulation did not finish: {error}", file=sys.stderr)
        return 1
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        print(ran.stderr, file=sys.stderr)
        print(f"logic: vvp exited with {ran.returncode}", file=sys.stderr)
        return 1

    # Figures
    try:
        figures = parse_figures(ran.stdout)
    except FigureError as error:
        print(f"logic: {error}, see {log}", file=sys.stderr)
        return 1

    for line in ran.stdout.splitlines():
        if line.startswith("miss") or "misses" in line:
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    print(f"cpu_s = {spice_run.children_cpu_s():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
