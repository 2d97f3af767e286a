#!/usr/bin/env python3
# ============================================================================
# reltol_study.py  whole-circuit conversions against the tolerance
# ============================================================================
"""Run one coarse and one fine whole-circuit conversion at Ve = +10 mV at tt,
27 C and at ss_cold, 100 C, at each tolerance, and write their figures to a CSV
file. The core is the folded extraction that the sign-off run simulates,
unless --schematic is given. The loosest tolerance whose ratio_counts stays within 0.01 count and
whose conversion time stays within 0.01 us of the 1e-4 run in every case is
printed last. This is a make target, not part of the sign-off run.
"""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tables"))

import conversion  # noqa: E402
import crossings  # noqa: E402
import gmid  # noqa: E402

# name, process, vdd, temperature, passives
CORNERS = [("tt", "tt", 1.20, 27, "typ"), ("ss_cold_100c", "ss", 1.08, 100, "wcs")]
RELTOLS = ("1e-4", "2e-4", "3e-4", "1e-3")
MODES = {"coarse": conversion.COARSE_M, "fine": conversion.FINE_M}
VE_MV = 10
EXTRACTED_CORE = ROOT / "build" / "extracted" / "klaro_core_folded.spice"
RATIO_BOUND = 0.01
TIME_BOUND_US = 0.01


def cpu_seconds(text):
    found = re.findall(r"(?m)^cpu_s = (\S+)$", text)
    if len(found) != 1:
        raise RuntimeError(f"expected one cpu_s line, got {len(found)}")
    return float(found[0])


def loosest(rows, reference=float(RELTOLS[0])):
    """The loosest tolerance whose every case lies within the bounds of the reference run.

    rows hold corner, mode, reltol, ratio_counts and time_us. A tolerance
    counts only if each case that the reference holds was run at it too.
    """
    base = {(row["corner"], row["mode"]): row for row in rows if row["reltol"] == reference}
    if not base:
        raise RuntimeError(f"no case was run at the reference tolerance {reference:g}")
    chosen = reference
    for reltol in sorted({row["reltol"] for row in rows}):
        cases = {(row["corner"], row["mode"]): row for row in rows if row["reltol"] == reltol}
        if set(cases) != set(base):
            raise RuntimeError(f"the cases at reltol {reltol:g} differ from those at {reference:g}")
        close = all(abs(cases[key]["ratio_counts"] - base[key]["ratio_counts"]) < RATIO_BOUND
                    and abs(cases[key]["time_us"] - base[key]["time_us"]) < TIME_BOUND_US for key in base)
        if close and reltol > chosen:
            chosen = reltol
    return chosen


def netlist(schematic):
    """The cells of the sign-off run: the folded extracted core and the other blocks' schematics."""
    if schematic:
        return crossings.netlist()
    if not EXTRACTED_CORE.exists():
        raise RuntimeError(f"{EXTRACTED_CORE} is missing; run make build first")
    cells = [(ROOT / "ip" / f"{cell}.spice").read_text() for cell in ("klaro_ref", "klaro_amp")]
    cells += [EXTRACTED_CORE.read_text(), (ROOT / "ip" / "klaro_restore.spice").read_text()]
    return "\n".join(cells)


def case(folder, models, corner, mode, reltol):
    name, process, vdd, temperature, passives = corner
    tag = f"{name}_{mode}_{reltol}"
    head = folder / f"header_{tag}.spice"
    head.write_text(crossings.header(models, process, vdd, temperature, passives, passives, passives, reltol))
    cells = folder / "cells.spice"
    point = conversion.run(folder, tag, head, cells, VE_MV, m=MODES[mode])
    log = (folder / f"{tag}.log").read_text()
    return {"corner": name, "mode": mode, "reltol": float(reltol), "code": point["code"],
            "ratio_counts": point["ratio_counts"], "time_us": point["time_us"], "cpu_s": cpu_seconds(log)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "reltol" / "reltol.csv"))
    parser.add_argument("--schematic", action="store_true", help="simulate the core's schematic in place of its extraction")
    args = parser.parse_args()
    folder = Path(args.out).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    models = gmid.kit_models()
    gmid.spiceinit(models, folder)
    (folder / "cells.spice").write_text(netlist(args.schematic))
    cases = [(corner, mode, reltol) for corner in CORNERS for mode in MODES for reltol in RELTOLS]
    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda entry: case(folder, models, *entry), cases))
    with open(args.out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(row, flush=True)
    print(f"loosest reltol = {loosest(rows):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
