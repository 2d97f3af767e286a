#!/usr/bin/env python3
# ============================================================================
# agree.py  model against whole-circuit conversions
# ============================================================================
"""Command bench of the model's agreement row. The model's block simulations
and one whole-circuit session with conversions at Ve = -60, 0 and +50 mV run
side by side at the corner in hand.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))

import drift  # noqa: E402
import klaro_model  # noqa: E402
import model_bench  # noqa: E402
import spice_run  # noqa: E402

CONVERSION_DECK = ROOT / "tb" / "conv.spice"
INPUTS_MV = {"m60": -60, "0": 0, "p50": 50}


def parse_conversions(text, returncode=0):
    """{Ve in mV: code} of the three conversions. An error or a missing code fails."""
    spice_run.check_log(text, returncode)
    codes = {}
    for tag, ve_mv in INPUTS_MV.items():
        found = re.findall(rf"(?m)^count_{tag} = (-?\d+)$", text)
        if len(found) != 1:
            raise RuntimeError(f"expected one count_{tag} line, got {len(found)}")
        codes[ve_mv] = int(found[0])
    return codes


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

    def conversions():
        done = spice_run.run(folder, "conversions", drift.with_cells(CONVERSION_DECK, header, netlist))
        return parse_conversions(done.stdout + done.stderr, done.returncode)

    with ThreadPoolExecutor(2) as pool:
        transistor_job = pool.submit(conversions)
        model_job = pool.submit(model_bench.block_parameters, folder, header, netlist, temperature, vdd)
        transistor_codes, parameters = transistor_job.result(), model_job.result()

    model = klaro_model.Model(parameters)
    model_codes = {ve: model.mean_code(ve, temperature) for ve in transistor_codes}
    for tag, ve_mv in INPUTS_MV.items():
        print(f"model_{tag} = {model_codes[ve_mv]:.3f}")
        print(f"count_{tag} = {transistor_codes[ve_mv]}")
    print(f"count_error = {count_error(model_codes, transistor_codes):.3f}")
    return 0


if __name__ == "__main__":
    spice_run.command_bench("agree", main)
