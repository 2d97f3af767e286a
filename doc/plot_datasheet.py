#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py  datasheet plots from one sign-off run
# ============================================================================
"""Usage: python3 doc/plot_datasheet.py RUN_FOLDER [OUT_FOLDER]

RUN_FOLDER is the folder that `signoff run signoff/klaro.toml` leaves
(build/signoff/klaro). The plots go to doc/ unless OUT_FOLDER is given.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MODEL_TEMPERATURES = (0, 25, 50, 75, 100)
TRANSISTOR_TEMPERATURES = (0, 50, 100)
SAMPLES = 30


class RunError(ValueError):
    """A run folder lacks a log, a figure or a table that a plot needs."""


def figures(path):
    """{name: value} of the 'name = number' lines of one run's log."""
    if not path.exists():
        raise RunError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not found:
            continue
        try:
            values[found[1]] = float(found[2])
        except ValueError:
            raise RunError(f"garbled figure in {path}: {line!r}") from None
    return values


def need(values, name, path):
    if name not in values:
        raise RunError(f"{path} holds no {name}")
    return values[name]


def run_log(folder):
    for name in ("run.log", "command.log"):
        if (folder / name).exists():
            return folder / name
    raise RunError(f"{folder} holds no run log")


def transfer_table(path):
    if not path.exists():
        raise RunError(f"{path} is missing")
    with path.open() as table:
        rows = list(csv.DictReader(table))
    if not rows or set(rows[0]) != {"ve_mv", "code"}:
        raise RunError(f"{path} is not a model transfer table")
    return [float(row["ve_mv"]) for row in rows], [float(row["code"]) for row in rows]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def save(figure, axes, xlabel, ylabel, path, columns=2):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=columns)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def model_and_points(axes, run, corner, table, bench, points, label):
    """One corner's model transfer from table, and the figures named in points {Ve: name} of bench's log."""
    ve, code = transfer_table(run / "spec" / "model" / corner / table)
    axes.plot(ve, code, color=COLOURS[corner], label=f"model, {corner}")
    log = run_log(run / "spec" / bench / corner)
    values = figures(log)
    axes.plot(list(points), [need(values, name, log) for name in points.values()], "o",
              color=COLOURS[corner], label=f"{label}, {corner}")


def plot_transfer(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        model_and_points(axes, run, corner, "model_transfer.csv", "conv",
                         {-60: "count_m60", 0: "count_0", 50: "count_p50"}, "transistors")
    save(figure, axes, "Ve (mV)", "code (counts)", out / "datasheet_transfer.png")


def plot_drift(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        log = run_log(run / "spec" / "model" / corner)
        model = figures(log)
        axes.plot(MODEL_TEMPERATURES, [need(model, f"code_p50_{t}c", log) for t in MODEL_TEMPERATURES],
                  color=COLOURS[corner], label=f"model, {corner}")
        log = run_log(run / "spec" / "conv" / corner)
        transistors = figures(log)
        axes.plot(TRANSISTOR_TEMPERATURES, [need(transistors, f"code_{t}c", log) for t in TRANSISTOR_TEMPERATURES],
                  "o", color=COLOURS[corner], label=f"transistors, {corner}")
    save(figure, axes, "temperature (C)", "code at Ve = +50 mV (counts)", out / "datasheet_drift.png")


def plot_fine(run, out):
    """Fine transfer of the model at each corner, with the ring-period ratios at +-20 mV and the tt conversion."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        model_and_points(axes, run, corner, "model_fine_transfer.csv", "fine",
                         {-20: "fine_ratio_m20", 20: "fine_ratio_p20"}, "ring periods")
    log = run_log(run / "spec" / "conv" / "tt")
    code = need(figures(log), "count_fine_p20", log)
    axes.plot([20], [code], "s", markerfacecolor="none", color="black", label="conversion, tt")
    save(figure, axes, "Ve (mV)", "fine code (counts)", out / "datasheet_fine.png")


def plot_offsets(run, out):
    untrimmed, trimmed = [], []
    for sample in range(1, SAMPLES + 1):
        log = run_log(run / "spec" / "trim" / f"tt_sample_{sample}")
        values = figures(log)
        untrimmed.append(need(values, "offset_untrimmed_mv", log))
        trimmed.append(need(values, "offset_mv", log))
    samples = range(1, SAMPLES + 1)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(samples, untrimmed, "o", color="tab:gray", label="untrimmed")
    axes.plot(samples, trimmed, "s", color="tab:blue", label="after the production trim")
    for limit in (-2, 2):
        axes.axhline(limit, color="tab:red", linewidth=0.8)
    save(figure, axes, "mismatch sample", "input offset (mV)", out / "datasheet_offsets.png", columns=1)


def main(arguments):
    if len(arguments) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(arguments[0])
    out = Path(arguments[1]) if len(arguments) == 2 else Path(__file__).resolve().parent
    try:
        plot_transfer(run, out)
        plot_drift(run, out)
        plot_fine(run, out)
        plot_offsets(run, out)
    except RunError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
