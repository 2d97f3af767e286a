#!/usr/bin/env python3
# ============================================================================
# flow.py  OpenROAD flow bench of klaro_ctrl
# ============================================================================
"""Run klaro_ctrl through the stock flow, then judge what it left: router and
KLayout DRC violations, setup and hold slack at the slow and fast corners, the
supply current during conversions in each mode and the testbench on the
final netlist.

Nothing is printed on stdout unless every figure was read cleanly, so a step
that failed or a report that is missing can never pass as a result.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import logic  # noqa: E402
import spice_run  # noqa: E402

DESIGN = "klaro_ctrl"
RUN_SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "klaro_ctrl.sdc"
TESTBENCH = ROOT / "tb" / "klaro_ctrl_tb.sv"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLY_V = 1.2
RING_PERIOD_PS = 45454
CONVERSIONS = 10
MODES = {"coarse": 0, "fine": 1}

FIGURES = ("violations", "setup_slack_ns", "hold_slack_ns", "logic_ua", "logic_coarse_ua",
           "logic_fine_ua", "gate_failures", "gate_unknown_outputs")


class FlowError(ValueError):
    """A step failed, or a report is missing or can't be read."""


# ============================================================================
# Parsers
# ============================================================================
def parse_router_violations(text):
    """Violations left by the detailed router, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics hold no violation count: {count!r}")
    return count


def parse_drc_markers(text):
    """Markers in a KLayout report database (.lyrdb)."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not a report database: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("DRC report has no list of items")
    return len(items.findall("item"))


def parse_slacks(text):
    """(setup, hold) worst slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (-?\d+(?:\.\d+)?)", stripped)
        if match is None:
            raise FlowError(f"garbled slack line: {line!r}")
        if match[1] in found:
            raise FlowError(f"worst slack {match[1]} printed twice")
        found[match[1]] = float(match[2])
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError(f"missing slack line: worst slack {' and '.join(missing)}")
    return found["max"], found["min"]


def worst_slacks(by_corner):
    """(setup, hold), each the minimum over the corners in {corner: (setup, hold)}."""
    if not by_corner:
        raise FlowError("no corner was timed")
    return (min(setup for setup, _ in by_corner.values()),
            min(hold for _, hold in by_corner.values()))


def parse_total_power_w(text):
    """Total power in W from the Total row of report_power."""
    rows = [line for line in text.splitlines() if line.startswith("Total")]
    if len(rows) != 1:
        raise FlowError(f"expected one Total row in the power report, found {len(rows)}")
    number = r"(\d+(?:\.\d+)?(?:e[-+]?\d+)?)"
    match = re.fullmatch(rf"Total\s+{number}\s+{number}\s+{number}\s+{number}\s+[\d.]+%", rows[0].strip())
    if match is None:
        raise FlowError(f"garbled Total row: {rows[0]!r}")
    return float(match[4])


def parse_annotation(text):
    """Pins annotated from the VCD, and pins left unannotated."""
    counts = {}
    for name in ("vcd", "unannotated"):
        match = re.search(rf"(?m)^{name}\s+(\d+)\s*$", text)
        if match is None:
            raise FlowError(f"activity annotation has no {name} count")
        counts[name] = int(match[1])
    if counts["vcd"] == 0:
        raise FlowError("the VCD annotated no pin")
    return counts["vcd"], counts["unannotated"]


def worst_current(by_mode):
    """The larger supply current of {mode: uA}, which must hold every mode."""
    missing = [mode for mode in MODES if mode not in by_mode]
    if missing:
        raise FlowError(f"no supply current in {' and '.join(missing)} mode")
    return max(by_mode[mode] for mode in MODES)


# ============================================================================
# Steps
# ============================================================================
def run(command, log, cwd):
    """Run command with its output in log, and return that output."""
    with open(log, "w") as output:
        done = subprocess.run([str(word) for word in command], cwd=cwd,
                              stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise FlowError(f"{Path(str(command[0])).name} exited with {done.returncode}, see {log}")
    return text


def environment(name):
    if not os.environ.get(name):
        raise FlowError(f"{name} is not set")
    return Path(os.environ[name])


def require(path):
    if not path.is_file():
        raise FlowError(f"missing file {path}")
    return path


def read(path):
    return require(path).read_text(errors="replace")


def openroad(folder, name, script):
    """One OpenROAD session on one thread.

    A warning fails it too, since a constraint that matches nothing is dropped
    with no more than a warning.
    """
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script)
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", tcl], folder / f"{name}.log", folder)
    if re.search(r"(?m)^\[(WARNING|ERROR)", text):
        raise FlowError(f"OpenROAD warned in {folder / name}.log")
    return text


def kit_drc(folder, gds):
    """Markers of the kit's deck with its extra and antenna rules, on one thread.

    Density is left out, because it is judged on the whole chip after the
    chip's own fill, and a block this small with no Activ fill can't meet it.
    """
    deck = environment("PDK_ROOT") / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [sys.executable, deck, f"--path={gds}", f"--run_dir={folder}", f"--topcell={DESIGN}",
               "--no_density", "--antenna"]
    with open(folder / "run_drc.log", "w") as output:
        subprocess.run([str(word) for word in command], cwd=folder, stdout=output, stderr=subprocess.STDOUT)

    # run_drc.py exits with 1 on markers as well as on a failure, so the logs
    # must show that every part finished.
    logs = "".join(read(path) for path in folder.glob("*.log"))
    for part in ("KLayout DRC run for tables 'main' completed",
                 "KLayout DRC run for maximum ruleSet completed",
                 "Completed running Antenna checks"):
        if part not in logs:
            raise FlowError(f"the kit's DRC did not finish ({part!r} missing), see {folder}")
    reports = sorted(folder.glob("*.lyrdb"))
    if not reports:
        raise FlowError(f"the kit's DRC wrote no report in {folder}")
    return sum(parse_drc_markers(read(path)) for path in reports)


def corner_slacks(folder, platform, results):
    """{corner: (setup, hold)}, each corner loaded alone in a session of its
    own. The 5 % derate comes with the SDC.

    ring_clear clears both counters at the clk edge that loads code through
    the subtractor, so the clear arcs are timed too. OpenSTA leaves them out
    unless sta_preset_clear_arcs_enabled is set.
    """
    slacks = {}
    for corner, liberty in CORNERS.items():
        script = ("set sta_preset_clear_arcs_enabled 1\n"
                  f"read_liberty {platform / 'lib' / liberty}\n"
                  f"read_db {results / '6_final.odb'}\n"
                  f"read_sdc {SDC}\n"
                  "set_propagated_clock [all_clocks]\n"
                  f"read_spef {results / '6_final.spef'}\n"
                  "report_worst_slack -max -digits 4\n"
                  "report_worst_slack -min -digits 4\n")
        slacks[corner] = parse_slacks(openroad(folder, f"sta_{corner}", script))
    return slacks


# Back-to-back conversions in one mode, with clk at 50 MHz and both rings at
# 22 MHz. The VCD runs from one valid pulse to the one CONVERSIONS later, so it
# holds whole conversions only.
POWER_BENCH = f"""`timescale 1ps / 1ps
module klaro_power_tb;
    logic       clk   = 1'b0;
    logic       clk_p = 1'b0;
    logic       clk_n = 1'b0;
    logic       rst_n = 1'b0;
    logic       en    = 1'b1;
    logic       start = 1'b0;
    logic       fine;
    logic [7:0] code;
    logic       valid;
    logic       busy;
    logic       ready;
    logic       fault;
    string      vcd;

    klaro_ctrl dut (.*);

    always #10000 clk = ~clk;
    always #({RING_PERIOD_PS} / 2) clk_p = ~clk_p;
    initial begin
        #13000;
        forever #({RING_PERIOD_PS} / 2) clk_n = ~clk_n;
    end

    initial begin
        if (!$value$plusargs("fine=%b", fine) || !$value$plusargs("vcd=%s", vcd)) begin
            $display("usage: +fine=0|1 +vcd=FILE");
            $fatal(1);
        end
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        wait (ready === 1'b1);
        @(negedge clk) start = 1'b1;
        @(posedge valid);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat ({CONVERSIONS}) @(posedge valid);
        $display("window done");
        $finish;
    end

    initial begin
        #1_000_000_000;
        $display("no conversion ended");
        $fatal(1);
    end
endmodule
"""


def supply_current_ua(folder, platform, results, models):
    """{mode: supply current in uA} at the typical corner during conversions.

    Activities come from a VCD of the final netlist converting back to back,
    so every pin has the toggle rate that it had in simulation.
    """
    (folder / "power_tb.sv").write_text(POWER_BENCH)
    run(["iverilog", "-g2012", "-s", "klaro_power_tb", "-o", "power.vvp", "power_tb.sv",
         results / "6_final.v", *models], folder / "power_compile.log", folder)

    ring_period_ns = RING_PERIOD_PS / 1000
    currents = {}
    for mode, fine in MODES.items():
        vcd = f"power_{mode}.vcd"
        text = run(["vvp", "-n", "power.vvp", f"+fine={fine}", f"+vcd={vcd}"],
                   folder / f"power_{mode}_sim.log", folder)
        if "window done" not in text:
            raise FlowError(f"the power bench did not finish its {mode} window, see {folder}/power_{mode}_sim.log")

        script = (f"read_liberty {platform / 'lib' / TYPICAL}\n"
                  f"read_db {results / '6_final.odb'}\n"
                  f"read_sdc {SDC}\n"
                  f"create_clock -name clk_p -period {ring_period_ns} [get_ports clk_p]\n"
                  f"create_clock -name clk_n -period {ring_period_ns} [get_ports clk_n]\n"
                  "set_propagated_clock [all_clocks]\n"
                  f"read_spef {results / '6_final.spef'}\n"
                  f"read_vcd -scope klaro_power_tb/dut {vcd}\n"
                  "report_activity_annotation\n"
                  "report_power -digits 6\n")
        text = openroad(folder, f"power_{mode}", script)
        annotated, left = parse_annotation(text)
        if left:
            print(f"flow: {left} of {annotated + left} pins have no activity from the {mode} VCD", file=sys.stderr)
        currents[mode] = parse_total_power_w(text) / SUPPLY_V * 1e6
    return currents


def gate_figures(folder, results, models):
    """The testbench on the final netlist, with the kit's cell models."""
    run(["iverilog", "-g2012", "-s", logic.TOP, "-o", "gate.vvp", TESTBENCH,
         results / "6_final.v", *models], folder / "gate_compile.log", folder)
    text = run(["vvp", "-n", "gate.vvp", f"+seed={logic.SEED}"], folder / "gate_sim.log", folder)
    try:
        return logic.parse_figures(text)
    except logic.FigureError as error:
        raise FlowError(f"gate-level run: {error}") from None


# ============================================================================
# Bench
# ============================================================================
def measure(work):
    """Every figure of the bench, for a flow run in work."""
    platform = environment("FLOW_HOME") / "platforms" / "ihp-sg13g2"
    cells = environment("PDK_ROOT") / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]

    # Flow
    run(["bash", RUN_SCRIPT, work], work / "flow.log", ROOT)
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs" / "ihp-sg13g2" / DESIGN / "base"
    router = parse_router_violations(read(logs / "5_2_route.json"))
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        require(results / name)
    gds = require(results / "6_final.gds")

    # DRC beside the timing, power and gate-level runs
    bench = work / "bench"
    shutil.rmtree(bench, ignore_errors=True)
    bench.mkdir()

    def judge():
        slacks = corner_slacks(bench, platform, results)
        current = supply_current_ua(bench, platform, results, models)
        return slacks, current, gate_figures(bench, results, models)

    with ThreadPoolExecutor(2) as pool:
        drc_run = pool.submit(kit_drc, work / "drc", gds)
        judged = pool.submit(judge)
        markers = drc_run.result()
        slacks, current, gate = judged.result()

    setup, hold = worst_slacks(slacks)
    print(f"flow: {router} router violations, {markers} DRC markers, slack by corner {slacks}", file=sys.stderr)
    return {
        "violations": router + markers,
        "setup_slack_ns": f"{setup:.4f}",
        "hold_slack_ns": f"{hold:.4f}",
        "logic_ua": f"{worst_current(current):.2f}",
        "logic_coarse_ua": f"{current['coarse']:.2f}",
        "logic_fine_ua": f"{current['fine']:.2f}",
        "gate_failures": gate["failures"],
        "gate_unknown_outputs": gate["unknown_outputs"],
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # KLayout writes its settings under HOME, which may be empty or unset.
    os.environ["HOME"] = str(work / "home")
    (work / "home").mkdir(exist_ok=True)

    try:
        figures = measure(work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    print(f"cpu_s = {spice_run.children_cpu_s():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
