# ============================================================================
# test_flow.py  tests of the flow bench's parsers
# ============================================================================
import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "tb" / "flow.py"
SPEC = importlib.util.spec_from_file_location("klaro_flow", SCRIPT)
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# ============================================================================
# Known answers
# ============================================================================
def test_router_violations():
    assert flow.parse_router_violations(case("route_metrics.json")) == 4


def test_drc_markers():
    assert flow.parse_drc_markers(case("drc_markers.lyrdb")) == 3


def test_clean_drc_report():
    empty = "<?xml version='1.0'?>\n<report-database>\n <items>\n </items>\n</report-database>\n"
    assert flow.parse_drc_markers(empty) == 0


def test_corner_slacks():
    assert flow.parse_slacks(case("sta_slow.log")) == (2.5, 0.08)
    assert flow.parse_slacks(case("sta_fast.log")) == (3.125, -0.03)


def test_total_power():
    assert flow.parse_total_power_w(case("power.log")) == pytest.approx(2.4e-4)
    assert flow.parse_total_power_w(case("power.log")) / flow.SUPPLY_V * 1e6 == pytest.approx(200.0)


def test_annotation():
    assert flow.parse_annotation(case("power.log")) == (1312, 3)


# ============================================================================
# Worst slack over the corners
# ============================================================================
def test_worst_of_the_case_files():
    slacks = {"slow": flow.parse_slacks(case("sta_slow.log")), "fast": flow.parse_slacks(case("sta_fast.log"))}
    assert flow.worst_slacks(slacks) == (2.5, -0.03)


@pytest.mark.parametrize("slow, fast, worst", [
    ((1.25, 0.40), (2.50, 0.60), (1.25, 0.40)),
    ((2.50, 0.60), (1.25, 0.40), (1.25, 0.40)),
    ((-0.10, 0.60), (0.30, -0.02), (-0.10, -0.02)),
    ((0.30, -0.02), (-0.10, 0.60), (-0.10, -0.02)),
], ids=["slow-worse", "fast-worse", "split", "split-swapped"])
def test_worst_slack_in_both_orders(slow, fast, worst):
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == worst
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == worst


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


# ============================================================================
# Larger supply current of the two modes
# ============================================================================
@pytest.mark.parametrize("coarse, fine, worst", [
    (78.87, 61.20, 78.87),
    (61.20, 78.87, 78.87),
], ids=["coarse-worse", "fine-worse"])
def test_worst_current_in_both_orders(coarse, fine, worst):
    assert flow.worst_current({"coarse": coarse, "fine": fine}) == worst
    assert flow.worst_current({"fine": fine, "coarse": coarse}) == worst


@pytest.mark.parametrize("currents", [{}, {"coarse": 70.0}, {"fine": 70.0}, {"coarse": 70.0, "fast": 90.0}],
                         ids=["none", "no-fine", "no-coarse", "misnamed"])
def test_worst_current_needs_both_modes(currents):
    with pytest.raises(flow.FlowError):
        flow.worst_current(currents)


def power_text(total_w):
    text = case("power.log")
    return text.replace("2.400000e-04 100.0%", f"{total_w:.6e} 100.0%")


def test_current_of_each_mode(tmp_path, monkeypatch):
    """Each mode's power report is read back under that mode, from a VCD of
    the power bench run with that mode's fine value."""
    runs = []

    def fake_run(command, log, cwd):
        runs.append([str(word) for word in command])
        return "window done\n" if command[0] == "vvp" else ""

    def fake_openroad(folder, name, script):
        mode = "fine" if "read_vcd -scope klaro_power_tb/dut power_fine.vcd" in script else "coarse"
        assert name == f"power_{mode}"
        return power_text(0.096e-3 if mode == "fine" else 0.048e-3)

    monkeypatch.setattr(flow, "run", fake_run)
    monkeypatch.setattr(flow, "openroad", fake_openroad)
    currents = flow.supply_current_ua(tmp_path, tmp_path, tmp_path, [])
    assert currents == pytest.approx({"coarse": 40.0, "fine": 80.0})
    simulations = [command for command in runs if command[0] == "vvp"]
    assert ["+fine=0", "+vcd=power_coarse.vcd"] in [command[-2:] for command in simulations]
    assert ["+fine=1", "+vcd=power_fine.vcd"] in [command[-2:] for command in simulations]
    assert "fine" in flow.POWER_BENCH and "$dumpfile(vcd)" in flow.POWER_BENCH


def test_unfinished_power_window_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "run", lambda command, log, cwd: "no conversion ended\n")
    with pytest.raises(flow.FlowError):
        flow.supply_current_ua(tmp_path, tmp_path, tmp_path, [])


# ============================================================================
# Missing and garbled reports
# ============================================================================
def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_2_route.json")
    with pytest.raises(flow.FlowError):
        flow.require(tmp_path / "6_final.odb")


@pytest.mark.parametrize("dropped", ["worst slack max 2.5000\n", "worst slack min 0.0800\n"])
def test_missing_slack_line_fails(dropped):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(case("sta_slow.log").replace(dropped, ""))


@pytest.mark.parametrize("garbled", [
    "worst slack max INF",
    "worst slack max 2.5.0",
    "worst slack max",
    "worst slack max 2.5 ns",
    "worst slack maximum 2.5",
])
def test_garbled_slack_line_fails(garbled):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(case("sta_slow.log").replace("worst slack max 2.5000", garbled))


def test_repeated_slack_line_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(case("sta_slow.log") + "worst slack min 0.0100\n")


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__wirelength\": 6123}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": 2.5}",
    "{\"detailedroute__route__drc_errors\": \"4\"}",
    "[4]",
], ids=["empty", "cut", "no-count", "negative", "fraction", "string", "list"])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_router_violations(text)


@pytest.mark.parametrize("text", [
    "",
    case("drc_markers.lyrdb")[:400],
    "<report-database><categories/></report-database>",
    "<other><items/></other>",
], ids=["empty", "cut", "no-items", "other-root"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_drc_markers(text)


@pytest.mark.parametrize("garbled", [
    "Total                1.840000e-04 3.900000e-05 7.600000e-08 nan 100.0%",
    "Total                1.840000e-04 3.900000e-05 7.600000e-08",
    "Total                1.84e-04 3.9e-05 7.6e-08 2.4e-04 100.0% W",
])
def test_garbled_power_row_fails(garbled):
    text = case("power.log")
    row = next(line for line in text.splitlines() if line.startswith("Total"))
    with pytest.raises(flow.FlowError):
        flow.parse_total_power_w(text.replace(row, garbled))


def test_missing_power_row_fails():
    text = "\n".join(line for line in case("power.log").splitlines() if not line.startswith("Total"))
    with pytest.raises(flow.FlowError):
        flow.parse_total_power_w(text)


@pytest.mark.parametrize("text", ["vcd 0\nunannotated 1315\n", "vcd 1315\n", "unannotated 0\n"],
                         ids=["none-annotated", "no-unannotated", "no-vcd"])
def test_bad_annotation_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_annotation(text)


# ============================================================================
# Command behaviour, with the flow stood in for
# ============================================================================
@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("HOME", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def test_failed_flow_prints_no_figures(bench, monkeypatch, capsys):
    def failing(command, log, cwd):
        raise flow.FlowError("make exited with 2")
    monkeypatch.setattr(flow, "run", failing)
    assert flow.main() != 0
    assert capsys.readouterr().out == ""


def test_missing_route_report_prints_no_figures(bench, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run", lambda command, log, cwd: "")
    assert flow.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "5_2_route.json" in captured.err


def test_missing_tool_prints_no_figures(bench, monkeypatch, capsys):
    def absent(command, **options):
        raise FileNotFoundError(2, "No such file or directory", command[0])
    monkeypatch.setattr(subprocess, "run", absent)
    assert flow.main() != 0
    assert capsys.readouterr().out == ""
