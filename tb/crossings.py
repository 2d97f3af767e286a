#!/usr/bin/env python3
# ============================================================================
# crossings.py  benches at corner crossings outside the locked corners
# ============================================================================
"""Run the shortest bench of every row once at the crossings that the
specification's ranges allow beyond the locked corners, and write the figures
to a CSV file. This is a make target, not part of the sign-off run.
"""

import argparse
import csv
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tables"))

import conv  # noqa: E402
import conversion  # noqa: E402
import gmid  # noqa: E402
import spice_run  # noqa: E402

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# name, process, vdd, temperature, res, cap, hbt, benches
CROSSINGS = [
    ("ss_hot",          "ss", 1.08, 100, "wcs", "wcs", "wcs", ("timing", "fine_timing", "loop", "startup", "core_dc", "fine")),
    ("ff_low_hot",      "ff", 1.08, 100, "bcs", "bcs", "bcs", ("timing", "fine_timing", "loop", "startup", "core_dc", "fine")),
    ("ff_cold",         "ff", 1.32,   0, "bcs", "bcs", "bcs", ("timing", "fine_timing", "loop", "startup", "core_dc", "fine")),
    ("tt_passives_wcs", "tt", 1.20, 100, "wcs", "wcs", "wcs", ("timing", "fine_timing", "loop", "startup", "core_dc", "fine")),
    ("tt_passives_bcs", "tt", 1.20, 100, "bcs", "bcs", "bcs", ("timing", "fine_timing", "loop", "startup", "core_dc", "fine")),
    ("ss_passives_bcs", "ss", 1.08, 100, "bcs", "bcs", "bcs", ("timing", "fine_timing", "drift", "loop", "startup", "core_dc", "fine")),
    ("ff_passives_wcs", "ff", 1.32, 100, "wcs", "wcs", "wcs", ("timing", "fine_timing", "drift", "loop", "startup", "core_dc", "fine")),
    ("tt_between",      "tt", 1.20,  27, "typ", "typ", "typ", ("drift_between",)),
    ("tt_supply_ramp",  "tt", 1.20,  27, "typ", "typ", "typ", ("supply_ramp",)),
    ("ss_hot_ramp",     "ss", 1.08, 100, "wcs", "wcs", "wcs", ("supply_ramp",)),
]

# The bias's bow peaks between the conv bench's drift temperatures.
BETWEEN = (25, 75)

# A 10 us supply ramp with en tied to the supply and rst_n released 1.5 us
# into it, so that the power-on wait alone holds ready back
SUPPLY_RAMP = (".param t_ramp = 10u t_en = 0 t_en_rise = 10u",)


def header(folder, process, vdd, temperature, res, cap, hbt, reltol="1e-4"):
    lines = [gmid.header(folder, process, res, cap, hbt), f".include {folder}/models/sg13g2_bondpad.lib",
             f".option method=gear reltol={reltol}", f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def netlist(config=ROOT / "signoff" / "klaro.toml"):
    """The leaf cells as the whole circuit's configuration simulates them: a drawn cell's extraction, else its schematic."""
    settings = tomllib.loads(Path(config).read_text())
    library = settings["library"]
    drawn = {cell["name"]: cell.get("extracted", "") for cell in settings.get("cell", [])}
    for name, value in settings.get("vars", {}).items():
        drawn = {cell: path.replace(f"${name}", value) for cell, path in drawn.items()}
    texts = []
    for name in library["cells"]:
        path = drawn.get(name) or library["schematic"].replace("{cell}", name)
        texts.append((ROOT / path).read_text())
    return "\n".join(texts)


# bench deck and the figures that its rows read
DECKS = {"loop": ("pm_deg", "tail_margin_mv"), "startup": ("settle_us",),
         "core_dc": ("tail_sat_mv", "pair_sat_mv", "rail_headroom_mv", "restore_od_mv"),
         "fine": ("fine_span_counts", "fine_drift_counts")}


def run_deck(folder, head, cells, bench):
    done = spice_run.run(folder, bench, conversion.with_cells(ROOT / "tb" / f"{bench}.spice", head, cells))
    return parse_figures(done.stdout + done.stderr, DECKS[bench], done.returncode)


def parse_figures(text, names, returncode=0):
    """{name: value} of one deck's log. Every figure is "failed" after an error, and so is a missing or repeated one."""
    broken = returncode != 0 or re.search(r"(?im)^\s*error\b|failed!", text)
    row = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        row[name] = "failed" if broken or len(found) != 1 else float(found[0])
    return row


def run_drift(folder, head, cells, temperatures=conv.DRIFT_TEMPERATURES):
    """The conv bench's conversions at +50 mV over temperature, the hot one converting twice."""
    try:
        points = [conv.convert(folder, head, cells, conv.DRIFT_MV, temperature) for temperature in temperatures]
    except RuntimeError as error:
        return {"count_change": f"failed: {error}"}
    codes = [point["code"] for point in points]
    ratios = [point["ratio_counts"] for point in points]
    row = {"count_change": conv.spread(codes),
           "ratio_change_counts": round(conv.spread(ratios), 3),
           "codes": " ".join(str(code) for code in codes),
           "ratios": " ".join(f"{ratio:.3f}" for ratio in ratios)}
    for point in points:
        if "code_next" in point:
            row["wake_code_step"] = conv.wake_code_step(point)
    return row


def run_timing(folder, head, cells, m=conversion.COARSE_M):
    """One conversion at the balance point, at the header's temperature, with stop count m."""
    name = "fine_time_us" if m == conversion.FINE_M else "time_us"
    try:
        point = conversion.run(folder, conversion.session_name(conv.TIME_MV, m=m), head, cells, conv.TIME_MV, m=m)
    except RuntimeError as error:
        return {name: f"failed: {error}"}
    return {name: point["time_us"]}


def run_supply_ramp(folder, head, cells):
    try:
        point = conversion.run(folder, "supply_ramp", head, cells, conv.DRIFT_MV, conversions=2, settings=SUPPLY_RAMP)
    except RuntimeError as error:
        return {"ramp_codes": f"failed: {error}"}
    return {"ramp_codes": f"{point['code']} {point['code_next']}", "ramp_code_step": conv.wake_code_step(point)}


def crossing(entry):
    name, process, vdd, temperature, res, cap, hbt, benches = entry
    folder = ROOT / "build" / "crossings" / name
    folder.mkdir(parents=True, exist_ok=True)
    models = gmid.kit_models()
    gmid.spiceinit(models, folder)
    head, cells = folder / "header.spice", folder / "cells.spice"
    head.write_text(header(models, process, vdd, temperature, res, cap, hbt))
    cells.write_text(netlist())
    row = {"crossing": name, "process": process, "vdd": vdd, "temp_c": temperature, "passives": res}
    if "timing" in benches:
        row |= run_timing(folder, head, cells)
    if "fine_timing" in benches:
        row |= run_timing(folder, head, cells, conversion.FINE_M)
    for bench in DECKS:
        if bench in benches:
            row |= run_deck(folder, head, cells, bench)
    if "drift" in benches:
        row |= run_drift(folder, head, cells)
    if "drift_between" in benches:
        row |= run_drift(folder, head, cells, BETWEEN)
    if "supply_ramp" in benches:
        row |= run_supply_ramp(folder, head, cells)
    print(row, flush=True)
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", help="names of crossings, with commas between them")
    parser.add_argument("--benches", help="benches to run, with commas between them (default: each crossing's own)")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings" / "crossings.csv"))
    args = parser.parse_args()
    chosen = [entry for entry in CROSSINGS if not args.only or entry[0] in args.only.split(",")]
    if args.benches:
        wanted = args.benches.split(",")
        chosen = [(*entry[:-1], tuple(bench for bench in entry[-1] if bench in wanted)) for entry in chosen]
    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(crossing, chosen))
    fields = ["crossing", "process", "vdd", "temp_c", "passives", "time_us", "fine_time_us", "count_change", "ratio_change_counts", "codes",
              "ratios", "wake_code_step", "ramp_codes", "ramp_code_step", "pm_deg", "tail_margin_mv", "settle_us", *DECKS["core_dc"], *DECKS["fine"]]
    with open(args.out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
