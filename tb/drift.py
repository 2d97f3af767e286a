#!/usr/bin/env python3
# ============================================================================
# drift.py  code drift at Ve = +50 mV over temperature
# ============================================================================
"""Command bench of the drift row: one whole-circuit conversion at each of
0, 50 and 100 C, each in its own ngspice session, because the controller's
Icarus simulation can run only once in a session. The three sessions run side
by side, so the bench takes as long as its slowest conversion.
"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spice_run

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURES = (0, 50, 100)
POINT_DECK = ROOT / "tb" / "drift_point.spice"


def inline(path):
    """A deck's text with its $ROOT includes written out, as signoff does for decks."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        found = re.match(r"\.include\s+(\S+)", line, re.I)
        lines.extend(inline(Path(found[1])) if found else [line])
    return lines


def with_cells(path, header, netlist, *extra):
    """A deck written out with signoff's header and cells, and extra lines, after its title."""
    body = inline(path)
    return "\n".join([body[0], f".include {header}", f".include {netlist}", *extra, *body[1:]]) + "\n"


def deck(header, netlist, temperature):
    return with_cells(POINT_DECK, header, netlist, f".temp {temperature}")


def run(folder, header, netlist, temperature):
    done = spice_run.run(folder, f"drift_{temperature}c", deck(header, netlist, temperature))
    return parse_point(done.stdout + done.stderr, done.returncode)


def parse_point(text, returncode=0):
    """(code, ratio_counts) of one run. An error, a failed measure or a missing figure fails."""
    spice_run.check_log(text, returncode)
    code = re.findall(r"(?m)^code = (-?\d+)$", text)
    ratio = re.findall(r"(?m)^ratio_counts = (\S+)$", text)
    if len(code) != 1 or len(ratio) != 1:
        raise RuntimeError(f"expected one code and one ratio_counts line, got {len(code)} and {len(ratio)}")
    return int(code[0]), float(ratio[0])


def spread(values):
    return max(values) - min(values)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    with ThreadPoolExecutor(len(TEMPERATURES)) as pool:
        points = list(pool.map(lambda temperature: run(folder, header, netlist, temperature), TEMPERATURES))
    for temperature, (code, ratio) in zip(TEMPERATURES, points):
        print(f"code_{temperature}c = {code}")
        print(f"ratio_{temperature}c = {ratio:.3f}")
    print(f"count_change = {spread([code for code, _ in points])}")
    print(f"ratio_change_counts = {spread([ratio for _, ratio in points]):.3f}")
    return 0


if __name__ == "__main__":
    spice_run.command_bench("drift", main)
