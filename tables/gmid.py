#!/usr/bin/env python3
# ============================================================================
# gmid.py  gm/ID, V_T and intrinsic delay tables of the kit
# ============================================================================
"""Sweep sg13_lv_nmos and sg13_lv_pmos in ngspice and write sizing tables.

The raw sweeps go to build/tables/. The two summary tables (tables/gmid_table.csv
and tables/vt_table.csv) are committed, and this script is their generator.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
LENGTHS_UM = [0.13, 0.5, 1.0, 2.0, 5.0]
WIDTH_UM = 10.0
VDS = 0.6
CONDITIONS = [("tt", 27), ("ss", 0), ("ss", 100), ("ff", 0), ("ff", 100)]
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
GMID_POINTS = [8.0, 12.0, 16.0, 20.0]
VT_CURRENT_UA_PER_SQ = 0.1   # constant-current V_T, per W/L

MODEL_FILES = {"MOSlv": "mos_{process}", "MOShv": "mos_{process}", "RES": "res_{res}", "CAP": "cap_{cap}",
               "HBT": "hbt_{hbt}", "DIO": "dio_{diode}"}


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("gmid.py: PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2/libs.tech/ngspice")
    if not folder.is_dir():
        raise SystemExit(f"gmid.py: no kit models in {folder}")
    return folder


def header(folder, process, res="typ", cap="typ", hbt="typ"):
    """The kit's .lib lines at one corner. Passives take bcs, typ or wcs, and diodes take tt at a skewed corner."""
    diode = process if process in ("ss", "ff") else "tt"
    lines = []
    for name, section in MODEL_FILES.items():
        section = section.format(process=process, res=res, cap=cap, hbt=hbt, diode=diode)
        lines.append(f".lib {folder}/models/corner{name}.lib {section}")
    return "\n".join(lines)


def spiceinit(folder, work):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((folder / "osdi").glob("*.osdi"))]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------------
def deck(folder, device, process, temp, length, out):
    model = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    inst = f"n.xm.n{model}"
    return f"""* {device} sweep {process} {temp} C L={length}u
{header(folder, process)}
.temp {temp}
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 {model} w={WIDTH_UM}u l={length}u
.control
save @{inst}[ids] @{inst}[gm] @{inst}[vth] @{inst}[vdss] @{inst}[cgg] @{inst}[gds]
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata {out} @{inst}[ids] @{inst}[gm] @{inst}[vth] @{inst}[vdss] @{inst}[cgg] @{inst}[gds]
.endc
.end
"""


def run_sweep(job):
    folder, work, device, process, temp, length = job
    name = f"{device}_{process}_{temp}_{length:g}"
    out = work / f"{name}.dat"
    path = work / f"{name}.sp"
    path.write_text(deck(folder, device, process, temp, length, out))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(work)})
    if result.returncode != 0 or not out.exists():
        raise RuntimeError(f"ngspice failed on {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return (device, process, temp, length), parse_wrdata(out.read_text())


def parse_wrdata(text):
    """Rows of (vgs, ids, gm, vth, vdss, cgg, gds) from ngspice wrdata's paired columns."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 12:
            raise ValueError(f"wrdata line with {len(words)} columns: {line!r}")
        values = [float(word) for word in words]
        rows.append((values[0],) + tuple(abs(values[i]) for i in range(1, 12, 2)))
    if len(rows) < 10:
        raise ValueError("wrdata holds too few points")
    return rows


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def interpolate(x, xs, ys):
    for i in range(1, len(xs)):
        low, high = xs[i - 1], xs[i]
        if min(low, high) <= x <= max(low, high) and low != high:
            share = (x - low) / (high - low)
            return ys[i - 1] + share * (ys[i] - ys[i - 1])
    return math.nan


def summarise(key, rows):
    """V_T and the operating points at the listed gm/ID values of one sweep."""
    device, process, temp, length = key
    vgs = [abs(row[0]) for row in rows]
    ids = [row[1] for row in rows]
    vt_current = VT_CURRENT_UA_PER_SQ * 1e-6 * WIDTH_UM / length
    vt = interpolate(math.log(vt_current), [math.log(max(i, 1e-18)) for i in ids], vgs)
    gm_id = [row[2] / row[1] if row[1] > 1e-15 else 0.0 for row in rows]
    points = []
    # the strong-inversion side of the curve, where gm/ID falls with VGS
    start = max(range(len(gm_id)), key=lambda i: gm_id[i])
    side = list(range(start, len(rows)))
    for target in GMID_POINTS:
        xs = [gm_id[i] for i in side]
        if not min(xs) <= target <= max(xs):
            continue
        pick = {name: interpolate(target, xs, [rows[i][col] for i in side])
                for name, col in (("ids", 1), ("gm", 2), ("vdss", 4), ("cgg", 5), ("gds", 6))}
        points.append({
            "device": device, "corner": process, "temp_c": temp, "l_um": length, "gm_id": target,
            "vgs_v": round(interpolate(target, xs, [vgs[i] for i in side]), 4),
            "id_ua_per_um": round(pick["ids"] * 1e6 / WIDTH_UM, 5),
            "vdsat_mv": round(pick["vdss"] * 1e3, 1),
            "gm_gds": round(pick["gm"] / pick["gds"], 1),
            "tau_ps": round(pick["cgg"] / pick["gm"] * 1e12, 2),
        })
    vt_row = {"device": device, "corner": process, "temp_c": temp, "l_um": length, "vt_v": round(vt, 4)}
    return vt_row, points


def write_csv(path, rows, note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "tables"))
    args = parser.parse_args()

    folder = kit_models()
    work = ROOT / "build" / "tables"
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, work)
    jobs = [(folder, work, device, process, temp, length)
            for device in DEVICES for process, temp in CONDITIONS for length in LENGTHS_UM]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run_sweep, jobs))

    vt_rows, gmid_rows = [], []
    for key, rows in results:
        vt_row, points = summarise(key, rows)
        vt_rows.append(vt_row)
        gmid_rows.extend(points)
    note = "generated by tables/gmid.py from ngspice sweeps of the kit devices; do not edit"
    out = Path(args.out)
    write_csv(out / "vt_table.csv", vt_rows, note + f"; V_T at {VT_CURRENT_UA_PER_SQ} uA per square, VDS {VDS} V")
    write_csv(out / "gmid_table.csv", gmid_rows, note + f"; W {WIDTH_UM} um, VDS {VDS} V")
    print(f"tables: {len(vt_rows)} V_T rows, {len(gmid_rows)} gm/ID rows in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
