#!/usr/bin/env python3
# ============================================================================
# model_bench.py  block simulations and figures of the KLARO model
# ============================================================================
"""Command bench of the model rows. Each temperature is one ngspice session of
klaro_ref, klaro_amp, klaro_core and both restorers, and the sessions run side
by side. The fitted parameters are written to model_parameters.json in the run
folder, and the model's figures are printed.
"""

import functools
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))

import counting  # noqa: E402
import klaro_model  # noqa: E402
import spice_run  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
DC_TEMPERATURES = (0, 25, 27, 50, 75, 100)
RING_TEMPERATURES = (0, 27, 50, 100)
RING_STEPS_MV = (-60, -30, 0, 30, 60)
RING_START_US = 0.3
RING_STEP_US = 0.65
RING_SETTLE_US = 0.15
RING_CYCLES = 3
CODE = 16
CODE_LOW = 15
NOISE_FREQUENCIES = (1, 1e8)
TRANSFER_MV = (-60, 60, 2)
SPAN_MV = (-60, 50)
DRIFT_MV = 50
DRIFT_TEMPERATURES = (0, 25, 50, 75, 100)
FINE_M = klaro_model.FINE_M
FINE_TRANSFER_MV = (-30, 30, 0.5)
# The fine code reaches its rails between 30 and 35 mV, outside the fine
# transfer, so the saturation window is read from a wider sweep, as far as
# the ring currents stay inside the fit.
FINE_WINDOW_MV = (-45, 45, 0.5)
FINE_SPAN_MV = (-20, 20)
FINE_DRIFT_MV = 20
TRANSISTOR_TEMPERATURES = (0, 50, 100)
SOURCE_KOHM = {"vin": 20, "vref": 5}     # feedback divider and reference output impedance
RPPD_OHM_PER_SQ = 260

TAIL = "xcore.xtail"
PAIR = {"p": "xcore.xpair_p", "n": "xcore.xpair_n"}
STEER = {ring: [f"xcore.xsteer_{ring}{bit}" for bit in range(5)] for ring in "pn"}
REFERENCE = {
    "i_a": "xref.xres_source",      # VBE/R_A branch
    "i_b": "xref.xbeta_mirror",     # square-law branch
    "k_a_i_a": "xref.xdiff_source",
    "k_b_i_b": "xref.xdiff_sink",
}
NMOS_DEVICES = {"xref.xdiff_sink"}


BRANCHES = ("i_tail", "i_pair_p", "i_pair_n", "i_steer_p", "i_steer_n")


def branch_vectors():
    return [
        f"let i_tail = {probe(TAIL)}",
        f"let i_pair_p = {probe(PAIR['p'])}",
        f"let i_pair_n = {probe(PAIR['n'])}",
        f"let i_steer_p = {' + '.join(probe(device) for device in STEER['p'])}",
        f"let i_steer_n = {' + '.join(probe(device) for device in STEER['n'])}",
    ]


def probe(device):
    kind = "nmos" if device in NMOS_DEVICES else "pmos"
    return f"@n.{device}.nsg13_lv_{kind}[ids]"


def resistor_length_um(kohm):
    return kohm * 1000 / RPPD_OHM_PER_SQ * 0.5


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def fixture(header, netlist, temperature):
    ring_wave = []
    for index, ve_mv in enumerate(RING_STEPS_MV):
        begin = RING_START_US + index * RING_STEP_US
        ring_wave += [f"{begin:.3f}u {0.25 + ve_mv / 1000:.4f}", f"{begin + RING_STEP_US - 0.001:.3f}u {0.25 + ve_mv / 1000:.4f}"]
    first = 0.25 + RING_STEPS_MV[0] / 1000
    return [
        f"* KLARO model bench at {temperature} C",
        f".include {header}",
        f".include {netlist}",
        f".temp {temperature}",
        ".param b0=0 b1=0 b2=0 b3=0 b4=1",
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vvin vin_src 0 dc 0.25 ac 1 pwl(0 {first:.4f} {' '.join(ring_wave)})",
        "vvref vref_src 0 0.25",
        f"xrvin vin_src vin 0 rppd w=0.5u l={resistor_length_um(SOURCE_KOHM['vin']):.2f}u",
        f"xrvref vref_src vref 0 rppd w=0.5u l={resistor_length_um(SOURCE_KOHM['vref']):.2f}u",
        *[f"vt{bit} trim{bit} 0 {{vdd*b{bit}}}" for bit in range(5)],
        "xref vbp vpa vbe vr vtb en vdd 0 klaro_ref",
        "xamp vpa vbe vr vtb en vdd 0 klaro_amp",
        "xcore vin vref vbp trim0 trim1 trim2 trim3 trim4 p4 p5 n4 n5 vdd 0 klaro_core",
        "xrp p4 p5 clk_p vdd 0 klaro_restore",
        "xrn n4 n5 clk_n vdd 0 klaro_restore",
        # inter-block wire loads and counter clock pins of the top level
        "xwire_vbp vbp 0 cap_cmim w=3.2u l=3.2u",
        "xwire_vin vin 0 cap_cmim w=3.2u l=3.2u",
        "xwire_vref vref 0 cap_cmim w=3.2u l=3.2u",
        "xwire_p4 p4 0 cap_cmim w=1.8u l=1.8u",
        "xwire_p5 p5 0 cap_cmim w=1.8u l=1.8u",
        "xwire_n4 n4 0 cap_cmim w=1.8u l=1.8u",
        "xwire_n5 n5 0 cap_cmim w=1.8u l=1.8u",
        "xwire_clkp clk_p 0 cap_cmim w=3.7u l=3.7u",
        "xwire_clkn clk_n 0 cap_cmim w=3.7u l=3.7u",
        # Node 4 of each ring starts low, so the transient leaves the metastable point at once.
        ".ic v(p4)=0 v(n4)=0",
    ]


def set_code(code):
    return [f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(5)] + ["reset"]


def control(temperature, corner_temperature, rings):
    lines = [".control", "set num_threads=1", *set_code(CODE)]

    # bias branches and core currents at Ve = 0
    lines += ["op"]
    for name, device in REFERENCE.items():
        lines += [f"let value = {probe(device)}", f'echo "reference {name} $&value"']
    lines += ['let value = v(vbe)', 'echo "reference vbe $&value"']

    # trim unit at Ve = 0
    lines += [*branch_vectors(), f'echo "code {CODE} {" ".join(f"$&{name}" for name in BRANCHES)}"', "destroy all"]
    lines += [*set_code(CODE_LOW), "op", *branch_vectors()]
    lines += [f'echo "code {CODE_LOW} {" ".join(f"$&{name}" for name in BRANCHES)}"', "destroy all", *set_code(CODE)]

    # input-referred noise at the corner's own temperature
    if temperature == corner_temperature:
        start, stop = NOISE_FREQUENCIES
        lines += [f"noise v(xcore.rail_p, xcore.rail_n) vvin dec 10 {start:g} {stop:g}",
                  "setplot noise1",
                  "set wr_singlescale", "set wr_vecnames",
                  "wrdata input_noise.txt inoise_spectrum",
                  "destroy all"]

    # pair split and one ring's frequency at five inputs
    if rings:
        stop = RING_START_US + len(RING_STEPS_MV) * RING_STEP_US
        ring_devices = [PAIR["p"], *STEER["p"]]
        lines += [f"save v(vdd) v(clk_p) {' '.join(probe(device) for device in [*ring_devices, PAIR['n']])}",
                  f"tran 0.5n {stop:.3f}u",
                  "let half = v(vdd)[0] / 2",
                  f"let ring_current = {' + '.join(probe(device) for device in ring_devices)}",
                  f"let pair_p = {probe(PAIR['p'])}",
                  f"let pair_n = {probe(PAIR['n'])}"]
        for index, ve_mv in enumerate(RING_STEPS_MV):
            begin = RING_START_US + index * RING_STEP_US + RING_SETTLE_US
            lines += [
                "let t0 = -1",
                "let t1 = -1",
                f"meas tran t0 when v(clk_p)=$&half rise=1 from={begin:.3f}u",
                f"meas tran t1 when v(clk_p)=$&half rise={RING_CYCLES + 1} from={begin:.3f}u",
                "meas tran current avg ring_current from=$&t0 to=$&t1",
                "meas tran current_p avg pair_p from=$&t0 to=$&t1",
                "meas tran current_n avg pair_n from=$&t0 to=$&t1",
                f"let frequency = {RING_CYCLES} / (t1 - t0)",
                f'echo "ring {ve_mv} $&current_p $&current_n $&current $&frequency $&t0 $&t1"',
            ]
    lines += [".endc", ".end"]
    return lines


def deck(header, netlist, temperature, corner_temperature, rings):
    return "\n".join(fixture(header, netlist, temperature) + control(temperature, corner_temperature, rings)) + "\n"


def stage_deck(header, netlist_text, current, vdd, temperature):
    """One ring stage at its trip point, carrying the running ring's current, with the core's own device lines."""
    devices = {}
    for name in ("xrp1p", "xrp1n"):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos\s+.*)$", netlist_text)
        if not found:
            raise RuntimeError(f"ring stage device {name} is not in the netlist")
        devices[name] = found[1]
    stage_n, stage_p = "@n.xstage_n.nsg13_lv_nmos", "@n.xstage_p.nsg13_lv_pmos"
    return "\n".join([
        "* KLARO ring stage at its trip point",
        f".include {header}",
        f".temp {temperature}",
        "vrail rail 0 dc 0.5 ac 1",
        f"xstage_p out out rail rail {devices['xrp1p']}",
        f"xstage_n out out 0 0 {devices['xrp1n']}",
        ".control",
        "set num_threads=1",
        f"save {stage_n}[ids]",
        f"dc vrail 0.2 {vdd:g} 0.002",
        f"let current = {stage_n}[ids]",
        "let trip = -1",
        f"meas dc trip when current={current:.6g}",
        "alter vrail dc = $&trip",
        "save all",
        "op",
        "let trip_rail = v(rail)",
        f"let current = {stage_n}[ids]",
        f"let conductance = {stage_n}[gm] + {stage_p}[gm] + {stage_n}[gds] + {stage_p}[gds]",
        'echo "stage $&trip_rail $&current $&conductance"',
        "noise v(out) vrail dec 10 1e5 1e8",
        "setplot noise1",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata stage_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def numbers(line, count):
    fields = line.split()
    if len(fields) != count:
        raise RuntimeError(f"garbled line: {line!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise RuntimeError(f"garbled line: {line!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"non-finite value in line: {line!r}")
    return values


def tagged(text, tag, count):
    """Value lists of every 'tag ...' line, each with count numbers."""
    return [numbers(line[len(tag):], count) for line in text.splitlines() if line.startswith(tag + " ")]


def read_table(path, columns):
    """Rows of a wrdata file with a name header, checked against the expected names."""
    if not path.exists():
        raise RuntimeError(f"{path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split()[1:] != list(columns):
        raise RuntimeError(f"{path.name} does not hold the columns {', '.join(columns)}")
    rows = [numbers(line, len(columns) + 1) for line in lines[1:]]
    if not rows:
        raise RuntimeError(f"{path.name} holds no rows")
    return rows


def parse_session(text, temperature, ring_temperature, returncode=0):
    """The block parameters of one temperature's session."""
    spice_run.check_log(text, returncode)
    reference = {}
    for line in text.splitlines():
        if line.startswith("reference "):
            fields = line.split()
            if len(fields) != 3:
                raise RuntimeError(f"garbled line: {line!r}")
            reference[fields[1]] = numbers(fields[2], 1)[0]
    missing = [name for name in (*REFERENCE, "vbe") if name not in reference]
    if missing:
        raise RuntimeError(f"no reference line for {', '.join(missing)} at {temperature} C")

    branches = {}
    for code in (CODE, CODE_LOW):
        found = tagged(text, f"code {code}", len(BRANCHES))
        if len(found) != 1:
            raise RuntimeError(f"expected one code {code} line at {temperature} C")
        branches[code] = dict(zip(BRANCHES, found[0]))
    steering = {code: values["i_steer_p"] - values["i_steer_n"] for code, values in branches.items()}
    unit = (steering[CODE] - steering[CODE_LOW]) / (2 * (CODE - CODE_LOW))
    if not unit > 0:
        raise RuntimeError(f"the trim DAC steers no current at {temperature} C")

    parameters = {
        "bias": {
            "i_a": reference["i_a"],
            "i_b": reference["i_b"],
            "k_a": reference["k_a_i_a"] / reference["i_a"],
            "k_b": reference["k_b_i_b"] / reference["i_b"],
            "mirror": branches[CODE]["i_tail"] / (reference["k_a_i_a"] - reference["k_b_i_b"]),
            "vbe": reference["vbe"],
        },
        "unit": unit,
    }
    if ring_temperature:
        rings = tagged(text, "ring", 7)
        if [ve for ve, *_ in rings] != list(RING_STEPS_MV):
            raise RuntimeError(f"expected ring lines at {RING_STEPS_MV} mV at {temperature} C")
        for index, (ve, pair_p, pair_n, current, frequency, first_edge, last_edge) in enumerate(rings):
            begin = (RING_START_US + index * RING_STEP_US + RING_SETTLE_US) * 1e-6
            end = begin + (RING_STEP_US - RING_SETTLE_US) * 1e-6
            if not (min(pair_p, pair_n, current, frequency) > 0 and begin <= first_edge < last_edge < end):
                raise RuntimeError(f"the ring at {ve:g} mV and {temperature} C was not measured inside its step")
        columns = ("ve_mv", "i_pair_p", "i_pair_n", "i_ring_p", "f_p")
        parameters["rings"] = {name: [row[k] for row in rings] for k, name in enumerate(columns)}
    return parameters


def parse_noise(folder):
    rows = read_table(folder / "input_noise.txt", ("inoise_spectrum",))
    return {"frequency": [row[0] for row in rows], "input_v_per_rthz": [row[1] for row in rows]}


def parse_stage(text, folder, current, returncode=0):
    """Current noise density of one stage at its trip point: S_v G^2."""
    spice_run.check_log(text, returncode)
    stage = tagged(text, "stage", 3)
    if len(stage) != 1:
        raise RuntimeError("expected one stage line")
    rail, measured, conductance = stage[0]
    if not (rail > 0 and conductance > 0 and math.isclose(measured, current, rel_tol=0.02)):
        raise RuntimeError(f"the stage did not reach {current:.3g} A at its trip point")
    rows = read_table(folder / "stage_noise.txt", ("onoise_spectrum",))
    return {"rail": rail, "frequency": [row[0] for row in rows],
            "current_a2_per_hz": [(row[1] * conductance) ** 2 for row in rows]}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def block_sessions(folder, header, netlist, corner_temperature):
    """(name, function) of each temperature's block session; a function returns (temperature, parameters)."""
    temperatures = sorted(set(DC_TEMPERATURES) | {corner_temperature})
    ring_temperatures = set(RING_TEMPERATURES) | {corner_temperature}

    def session(temperature):
        rings = temperature in ring_temperatures
        done = spice_run.run(folder, f"model_{temperature:g}c", deck(header, netlist, temperature, corner_temperature, rings))
        return temperature, parse_session(done.stdout + done.stderr, temperature, rings, done.returncode)

    return [(f"model_{temperature:g}c", functools.partial(session, temperature)) for temperature in temperatures]


def collect(folder, header, netlist, corner_temperature, vdd, results):
    """The model's parameters from the block sessions' results, with the ring stage's noise run after them."""
    sessions = dict(results)
    if corner_temperature not in sessions:
        raise RuntimeError(f"no block session at the corner's {corner_temperature:g} C")
    parameters = {group: {f"{temperature:g}": values[group] for temperature, values in sessions.items()
                          if group in values}
                  for group in ("bias", "unit", "rings")}
    parameters["noise"] = parse_noise(folder)
    rings = sessions[corner_temperature]["rings"]
    current = rings["i_ring_p"][rings["ve_mv"].index(0)]
    done = spice_run.run(folder, "stage", stage_deck(header, Path(netlist).read_text(), current, vdd, corner_temperature))
    parameters["stage"] = parse_stage(done.stdout + done.stderr, folder, current, done.returncode)
    return parameters


def block_parameters(folder, header, netlist, corner_temperature, vdd):
    """Run every block session side by side and collect the model's parameters.

    The sessions all start at once, up to one a core, because they are short
    and a planted fault reruns this bench at each corner in turn with the
    machine otherwise idle.
    """
    results = spice_run.side_by_side(block_sessions(folder, header, netlist, corner_temperature), variable=None)
    return collect(folder, header, netlist, corner_temperature, vdd, results.values())


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def sweep(low, high, step):
    count = round((high - low) / step)
    return [low + index * step for index in range(count + 1)]


def input_tag(ve_mv):
    if ve_mv == 0:
        return "0"
    return f"{'m' if ve_mv < 0 else 'p'}{abs(ve_mv):g}"


def check_transfer(transfer):
    """A transfer is a list of (Ve in mV, code) with Ve rising and every code finite."""
    inputs = [ve for ve, _ in transfer]
    if len(transfer) < 2 or any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise RuntimeError("a transfer needs two or more inputs in rising order")
    if not all(math.isfinite(code) for _, code in transfer):
        raise RuntimeError("a transfer holds a non-finite code")


def transfer_figures(transfer, span_mv):
    """Smallest step, span and the codes at both span ends and at 0 of a transfer."""
    check_transfer(transfer)
    table = dict(transfer)
    low, high = span_mv
    missing = [ve for ve in (low, 0, high) if ve not in table]
    if missing:
        raise RuntimeError(f"the transfer holds no code at {', '.join(f'{ve:g}' for ve in missing)} mV")
    return {
        "step_min": klaro_model.smallest_step([code for _, code in transfer]),
        "span_counts": table[high] - table[low],
        **{f"code_{input_tag(ve)}": table[ve] for ve in (low, 0, high)},
    }


def saturation_window(transfer):
    """Ve in mV where the code first reaches CODE_MIN below 0 and CODE_MAX above 0, linear between points.

    An end that the transfer does not reach is None. A code already on a rail
    at 0 mV fails.
    """
    check_transfer(transfer)

    def reach(points, level, beyond):
        if not points or beyond(points[0][1], level):
            raise RuntimeError(f"the transfer stands at {level} at 0 mV or holds no point on that side")
        for (ve_inside, code_inside), (ve_outside, code_outside) in zip(points, points[1:]):
            if beyond(code_outside, level):
                return ve_inside + (level - code_inside) / (code_outside - code_inside) * (ve_outside - ve_inside)
        return None

    inner = [point for point in transfer if point[0] >= 0]
    outer = [point for point in reversed(transfer) if point[0] <= 0]
    return (reach(outer, counting.CODE_MIN, lambda code, level: code <= level),
            reach(inner, counting.CODE_MAX, lambda code, level: code >= level))


def fitted_sweep(model, temperature, inputs):
    """The inputs, outward from 0 mV, up to the first on each side whose ring currents lie outside the fit."""
    def inside(ve_mv):
        try:
            model.check_fit_range(ve_mv, temperature)
        except klaro_model.ParameterError:
            return False
        return True

    kept = []
    for side in ([ve for ve in inputs if ve < 0][::-1], [ve for ve in inputs if ve >= 0]):
        for ve_mv in side:
            if not inside(ve_mv):
                break
            kept.append(ve_mv)
    return sorted(kept)


def window_figures(transfer):
    """The fine window's edges, or, for an edge that the sweep does not reach, the sweep's end.

    The window has no row, so an edge beyond the fitted sweep is printed under
    its own name rather than failing the bench's rows.
    """
    low, high = saturation_window(transfer)
    values = {}
    for name, edge, end in (("low", low, transfer[0][0]), ("high", high, transfer[-1][0])):
        if edge is None:
            print(f"model_bench: the fine code does not saturate by {end:g} mV", file=sys.stderr)
            values[f"fine_unsaturated_{name}_mv"] = end
        else:
            values[f"fine_window_{name}_mv"] = edge
    return values


def check_fit_range(model, points):
    """Every (Ve, temperature) must draw ring currents inside those that f(I) was fitted on."""
    for ve_mv, temperature in points:
        try:
            model.check_fit_range(ve_mv, temperature)
        except klaro_model.ParameterError as error:
            raise RuntimeError(str(error)) from None


def figures(model, corner_temperature):
    """The model's printed figures at one corner, and its coarse and fine transfers."""
    ve_list = sweep(*TRANSFER_MV)
    transfer = list(zip(ve_list, model.transfer(corner_temperature, ve_list)))
    flat = klaro_model.Model(model.parameters, flat_tail=True)
    window = model.conversion_window(klaro_model.REFERENCE_TEMPERATURE)
    ratios = [model.ratio_counts(DRIFT_MV, temperature) for temperature in TRANSISTOR_TEMPERATURES]
    slope = model.tail(corner_temperature) * (model.split(1.0, corner_temperature) - model.split(-1.0, corner_temperature)) / 2
    values = transfer_figures(transfer, SPAN_MV)
    drift = {temperature: model.mean_code(DRIFT_MV, temperature) for temperature in DRIFT_TEMPERATURES}
    values.update({f"code_p50_{temperature}c": code for temperature, code in drift.items()})
    values.update({
        "drift_counts": klaro_model.spread(drift.values()),
        "ratio_change_counts": klaro_model.spread(ratios),
        "drift_flat_tail_counts": flat.drift(DRIFT_MV, DRIFT_TEMPERATURES),
        "drift_fixed_time_counts": flat.fixed_time_drift(DRIFT_MV, DRIFT_TEMPERATURES, window),
        "trim_step_mv": 2 * model.unit(corner_temperature) / slope,
        "noise_input_uv": model.input_noise_v(corner_temperature) * 1e6,
        "noise_jitter_counts": model.jitter_counts(corner_temperature),
        "noise_counts_rms": model.noise_counts(corner_temperature),
    })

    # fine mode
    fine_list = sweep(*FINE_TRANSFER_MV)
    check_fit_range(model, [*((ve, corner_temperature) for ve in fine_list),
                            *((FINE_DRIFT_MV, temperature) for temperature in DRIFT_TEMPERATURES)])
    fine_transfer = list(zip(fine_list, model.transfer(corner_temperature, fine_list, m=FINE_M)))
    window_list = fitted_sweep(model, corner_temperature, sweep(*FINE_WINDOW_MV))
    window_sweep = list(zip(window_list, model.transfer(corner_temperature, window_list, m=FINE_M)))
    values.update({f"fine_{name}": value for name, value in transfer_figures(fine_transfer, FINE_SPAN_MV).items()})
    fine_drift = [model.mean_code(FINE_DRIFT_MV, temperature, m=FINE_M) for temperature in DRIFT_TEMPERATURES]
    values["fine_drift_counts"] = klaro_model.spread(fine_drift)
    values["fine_noise_counts_rms"] = model.noise_counts(corner_temperature, m=FINE_M)
    values.update(window_figures(window_sweep))
    return values, transfer, fine_transfer


def transfer_table(transfer):
    return "ve_mv,code\n" + "".join(f"{ve:g},{code:.3f}\n" for ve, code in transfer)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters = {"generator": f"tb/model_bench.py at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}",
                  **block_parameters(folder, header, netlist, corner_temperature, vdd)}
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    values, transfer, fine_transfer = figures(klaro_model.Model(parameters), corner_temperature)
    (folder / "model_transfer.csv").write_text(transfer_table(transfer))
    (folder / "model_fine_transfer.csv").write_text(transfer_table(fine_transfer))
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    spice_run.command_bench("model_bench", main)
