#!/usr/bin/env python3
# ============================================================================
# agree.py  model against whole-circuit conversions
# ============================================================================
"""Command bench of the model's agreement rows. The model's block simulations
and four whole-circuit sessions run side by side at the corner in hand: one
coarse conversion each at Ve = -60, 0 and +50 mV, and one fine conversion at
+20 mV.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))

import conversion  # noqa: E402
import klaro_model  # noqa: E402
import model_bench  # noqa: E402
import spice_run  # noqa: E402

INPUTS_MV = {"m60": -60, "0": 0, "p50": 50}
FINE_MV = 20


def count_error(model_codes, transistor_codes):
    """Largest difference of model and transistor codes over the same inputs."""
    if set(model_codes) != set(transistor_codes):
        raise RuntimeError("the model and the transistors were run at different inputs")
    return max(abs(model_codes[ve] - transistor_codes[ve]) for ve in transistor_codes)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    with ThreadPoolExecutor(3) as pool:
        fine_job = pool.submit(conversion.run, folder, f"fine_p{FINE_MV}mv", header, netlist, FINE_MV,
                               temperature, m=conversion.FINE_M)
        # The coarse sessions are those of the conv bench at the same corner,
        # so whichever bench reaches one first runs it for both.
        transistor_job = pool.submit(conversion.side_by_side, folder, header, netlist, list(INPUTS_MV.values()),
                                     temperature)
        model_job = pool.submit(model_bench.block_parameters, folder, header, netlist, temperature, vdd)
        points, parameters, fine = transistor_job.result(), model_job.result(), fine_job.result()

    transistor_codes = {ve_mv: point["code"] for ve_mv, point in points.items()}

    model = klaro_model.Model(parameters)
    model_codes = {ve: model.mean_code(ve, temperature) for ve in transistor_codes}
    for tag, ve_mv in INPUTS_MV.items():
        print(f"model_{tag} = {model_codes[ve_mv]:.3f}")
        print(f"count_{tag} = {transistor_codes[ve_mv]}")
    print(f"count_error = {count_error(model_codes, transistor_codes):.3f}")

    # fine mode
    fine_model = {FINE_MV: model.mean_code(FINE_MV, temperature, m=klaro_model.FINE_M)}
    print(f"model_fine_p{FINE_MV} = {fine_model[FINE_MV]:.3f}")
    print(f"count_fine_p{FINE_MV} = {fine['code']}")
    print(f"ratio_fine_p{FINE_MV} = {fine['ratio_counts']:.3f}")
    print(f"fine_count_error = {count_error(fine_model, {FINE_MV: fine['code']}):.3f}")
    return 0


if __name__ == "__main__":
    spice_run.command_bench("agree", main)
