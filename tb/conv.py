#!/usr/bin/env python3
# ============================================================================
# conv.py  every coarse whole-circuit conversion of one corner
# ============================================================================
"""Command bench of the whole circuit's rows. Each conversion that a corner's
rows need gets one ngspice session, and the sessions run side by side, a
bounded number at a time (tb/spice_run.py). At the typical corner the model's
block sessions and one fine conversion run beside them, so that the model is
judged against conversions of the same run.
"""

import functools
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))

import conversion  # noqa: E402
import klaro_model  # noqa: E402
import model_bench  # noqa: E402
import spice_run  # noqa: E402

# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------
INPUTS_MV = {"m60": -60, "0": 0, "p50": 50}
DRIFT_MV = 50
DRIFT_TEMPERATURES = (0, 50, 100)
TIME_MV = 0
TIME_TEMPERATURES = (0, 100)
IDD_MV = 0
FINE_MV = 20
AGREEMENT_CORNER = "tt"

# The 100 C session at +50 mV converts a second time as soon as busy falls,
# so that the first code after en rose is compared with the next one.
WAKE = (DRIFT_MV, 100)

# The controller draws nothing in Icarus, so its allowance is added to the
# analog current. flow_logic_current holds the flow's figure to it.
LOGIC_UA = 80


def conversions(ve_mv, temperature):
    """Conversions of the session at one input and temperature: two in the wake session, else one."""
    return 2 if (ve_mv, temperature) == WAKE else 1


def sessions(corner_temperature):
    """(Ve in mV, temperature, conversions) of every coarse session at a corner, each input and temperature once."""
    wanted = [(ve_mv, corner_temperature) for ve_mv in INPUTS_MV.values()]
    wanted += [(DRIFT_MV, temperature) for temperature in DRIFT_TEMPERATURES]
    wanted += [(TIME_MV, temperature) for temperature in TIME_TEMPERATURES]
    unique = dict.fromkeys((ve_mv, float(temperature)) for ve_mv, temperature in wanted)
    return [(ve_mv, temperature, conversions(ve_mv, temperature)) for ve_mv, temperature in unique]


def convert(folder, header, netlist, ve_mv, temperature):
    """The figures of one coarse session at an input and temperature, converting twice in the wake session."""
    return conversion.run(folder, conversion.session_name(ve_mv, temperature), header, netlist, ve_mv, temperature,
                          conversions(ve_mv, temperature))


def fine_name(corner_temperature):
    return conversion.session_name(FINE_MV, corner_temperature, conversion.FINE_M)


def tasks(folder, header, netlist, corner_temperature, agreement):
    """(name, function) of every session, the longest first, with the model's block sessions where agreement is set.

    A coarse task returns (Ve, temperature, figures), the fine one its
    figures, and a block session (temperature, parameters).
    """
    def coarse(ve_mv, temperature):
        return ve_mv, temperature, convert(folder, header, netlist, ve_mv, temperature)

    longest_first = sorted(sessions(corner_temperature), key=lambda session: -session[2])
    found = [(conversion.session_name(ve_mv, temperature), functools.partial(coarse, ve_mv, temperature))
             for ve_mv, temperature, _ in longest_first]
    if not agreement:
        return found
    name = fine_name(corner_temperature)
    fine = functools.partial(conversion.run, folder, name, header, netlist, FINE_MV, corner_temperature,
                             m=conversion.FINE_M)
    return [(name, fine), *found, *model_bench.block_sessions(folder, header, netlist, corner_temperature)]


def report(name, result):
    """One line as each session ends, so a long run shows its progress in the bench's log."""
    if name.startswith("conversion_"):
        ve_mv, temperature, figures = result
        codes = " then ".join(str(figures[key]) for key in ("code", "code_next") if key in figures)
        print(f"conv: {ve_mv:g} mV at {temperature:g} C gives code {codes} in {figures['time_us']:.3f} us",
              flush=True)
    elif name.startswith("fine_"):
        print(f"conv: fine conversion at {FINE_MV:g} mV gives code {result['code']} in {result['time_us']:.3f} us",
              flush=True)
    else:
        print(f"conv: block session {name} ended", flush=True)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def spread(values):
    values = list(values)
    return max(values) - min(values)


def wake_code_step(point):
    """Size of the change from the first code after the wake to the next one."""
    return abs(point["code_next"] - point["code"])


def count_error(model_codes, transistor_codes):
    """Largest difference of model and transistor codes over the same inputs."""
    if set(model_codes) != set(transistor_codes):
        raise RuntimeError("the model and the transistors were run at different inputs")
    return max(abs(model_codes[ve] - transistor_codes[ve]) for ve in transistor_codes)


def point(points, ve_mv, temperature):
    found = points.get((ve_mv, float(temperature)))
    if found is None:
        raise RuntimeError(f"no conversion at {ve_mv:g} mV and {temperature:g} C")
    return found


def figures(points, corner_temperature):
    """The rows' figures from {(Ve in mV, temperature): session figures} of one corner's coarse sessions."""
    found = {}
    codes = {tag: point(points, ve_mv, corner_temperature)["code"] for tag, ve_mv in INPUTS_MV.items()}
    found.update({f"count_{tag}": code for tag, code in codes.items()})
    found["step_min"] = min(codes["0"] - codes["m60"], codes["p50"] - codes["0"])
    found["span_counts"] = codes["p50"] - codes["m60"]

    # drift and wake
    drift = {temperature: point(points, DRIFT_MV, temperature) for temperature in DRIFT_TEMPERATURES}
    for temperature, session in drift.items():
        found[f"code_{temperature}c"] = session["code"]
        found[f"ratio_{temperature}c"] = session["ratio_counts"]
    found["count_change"] = spread(session["code"] for session in drift.values())
    found["ratio_change_counts"] = spread(session["ratio_counts"] for session in drift.values())
    wake = point(points, *WAKE)
    if "code_next" not in wake:
        raise RuntimeError(f"the session at {WAKE[0]:g} mV and {WAKE[1]:g} C did not convert twice")
    found[f"code_next_{WAKE[1]}c"] = wake["code_next"]
    found["wake_code_step"] = wake_code_step(wake)

    # conversion time at both ends
    times = {temperature: point(points, TIME_MV, temperature)["time_us"] for temperature in TIME_TEMPERATURES}
    found.update({f"time_us_{temperature}c": time_us for temperature, time_us in times.items()})
    found["time_us"] = max(times.values())

    # supply current
    supply = point(points, IDD_MV, corner_temperature)
    if "idd_analog_ua" not in supply:
        raise RuntimeError("the supply current's session ended before its window")
    if not supply["idd_analog_ua"] > 0:
        raise RuntimeError(f"the analog supply current {supply['idd_analog_ua']} uA is not drawn from the supply")
    found["idd_analog_ua"] = supply["idd_analog_ua"]
    found["idd_ua"] = supply["idd_analog_ua"] + LOGIC_UA
    return found


def agreement(model, corner_temperature, codes, fine_code):
    """The model's codes and its largest differences from the coarse codes {Ve: code} and the fine code."""
    model_codes = {ve_mv: model.mean_code(ve_mv, corner_temperature) for ve_mv in codes}
    found = {f"model_{tag}": model_codes[ve_mv] for tag, ve_mv in INPUTS_MV.items()}
    found["count_error"] = count_error(model_codes, codes)
    fine_model = model.mean_code(FINE_MV, corner_temperature, m=klaro_model.FINE_M)
    found[f"model_fine_p{FINE_MV}"] = fine_model
    found[f"count_fine_p{FINE_MV}"] = fine_code
    found["fine_count_error"] = count_error({FINE_MV: fine_model}, {FINE_MV: fine_code})
    return found


def printed(name, value):
    """A figure's line: counts as whole numbers, the rest with the precision that its row needs."""
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.4f}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    agreed = os.environ.get("SIGNOFF_CORNER") == AGREEMENT_CORNER

    results = spice_run.side_by_side(tasks(folder, header, netlist, corner_temperature, agreed), report)
    points = {(ve_mv, temperature): session for ve_mv, temperature, session in
              (result for name, result in results.items() if name.startswith("conversion_"))}
    found = figures(points, corner_temperature)

    if agreed:
        fine = results[fine_name(corner_temperature)]
        blocks = [result for name, result in results.items() if name.startswith("model_")]
        vdd = float(os.environ["SIGNOFF_VDD"])
        model = klaro_model.Model(model_bench.collect(folder, header, netlist, corner_temperature, vdd, blocks))
        codes = {ve_mv: found[f"count_{tag}"] for tag, ve_mv in INPUTS_MV.items()}
        found.update(agreement(model, corner_temperature, codes, fine["code"]))
        found[f"ratio_fine_p{FINE_MV}"] = fine["ratio_counts"]

    for name, value in found.items():
        print(printed(name, value))
    return 0


if __name__ == "__main__":
    spice_run.command_bench("conv", main)
