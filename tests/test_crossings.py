# ============================================================================
# test_crossings.py  tests of the crossing runs' figures and corner header
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tables"))

import crossings  # noqa: E402
import gmid  # noqa: E402

NAMES = ("pm_deg", "tail_margin_mv")
LOG = """\
tail_margin_mv = 273.513
unity_hz            =  4.165820e+06
pm_deg = 73.2426
unity_mhz = 4.16582
cpu_s = 0.39
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_known_answer():
    assert crossings.parse_figures(LOG, NAMES) == {"pm_deg": 73.2426, "tail_margin_mv": 273.513}


def test_negative_and_exponent_values():
    text = LOG.replace("pm_deg = 73.2426", "pm_deg = -1.5e+01")
    assert crossings.parse_figures(text, NAMES)["pm_deg"] == -15.0


def test_missing_figure_fails_alone():
    row = crossings.parse_figures(LOG.replace("pm_deg = 73.2426\n", ""), NAMES)
    assert row == {"pm_deg": "failed", "tail_margin_mv": 273.513}


@pytest.mark.parametrize("extra", ["pm_deg = 73.2426\n", "pm_deg = 12.0\n"])
def test_figure_printed_twice_fails(extra):
    assert crossings.parse_figures(LOG + extra, NAMES)["pm_deg"] == "failed"


def test_name_inside_another_is_not_read():
    text = LOG.replace("pm_deg = 73.2426", "pm_deg_low = 73.2426")
    assert crossings.parse_figures(text, NAMES)["pm_deg"] == "failed"


@pytest.mark.parametrize("code", [1, -11])
def test_exit_code_fails_every_figure(code):
    assert crossings.parse_figures(LOG, NAMES, returncode=code) == {"pm_deg": "failed", "tail_margin_mv": "failed"}


@pytest.mark.parametrize("line", [
    "Error: measure  unity_hz  when(WHEN) : out of interval\n",
    "  error: no such vector loop_db\n",
    " meas ac unity_hz when loop_db=0 fall=1 failed!\n",
])
def test_error_line_fails_every_figure(line):
    assert crossings.parse_figures(LOG + line, NAMES) == {"pm_deg": "failed", "tail_margin_mv": "failed"}


def test_garbled_figure_raises():
    with pytest.raises(ValueError):
        crossings.parse_figures(LOG.replace("73.2426", "73.24x6"), NAMES)


# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------
def sections(text):
    return {line.split()[1].rsplit("/", 1)[1]: line.split()[2] for line in text.splitlines() if line.startswith(".lib")}


def test_table_header_is_typical_for_passives():
    assert sections(gmid.header("/kit", "ss")) == {
        "cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss", "cornerRES.lib": "res_typ",
        "cornerCAP.lib": "cap_typ", "cornerHBT.lib": "hbt_typ", "cornerDIO.lib": "dio_ss"}
    assert gmid.header("/kit", "tt").splitlines()[0] == ".lib /kit/models/cornerMOSlv.lib mos_tt"


def test_skewed_corner_takes_typical_diodes():
    assert sections(gmid.header("/kit", "sf"))["cornerDIO.lib"] == "dio_tt"


def test_crossing_header_sets_each_passive():
    text = crossings.header(Path("/kit"), "ff", 1.32, 100, "wcs", "bcs", "typ")
    found = sections(text)
    assert (found["cornerMOSlv.lib"], found["cornerDIO.lib"]) == ("mos_ff", "dio_ff")
    assert (found["cornerRES.lib"], found["cornerCAP.lib"], found["cornerHBT.lib"]) == ("res_wcs", "cap_bcs", "hbt_typ")
    assert text.splitlines()[6:] == [".include /kit/models/sg13g2_bondpad.lib", ".option method=gear reltol=1e-4",
                                     ".temp 100", ".param vdd=1.32"]


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def test_cells_follow_the_configuration(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "amp.spice").write_text(".subckt amp a\n* schematic\n.ends amp\n")
    (tmp_path / "ip" / "ref.spice").write_text(".subckt ref a\n* schematic\n.ends ref\n")
    (tmp_path / "amp_folded.spice").write_text(".subckt amp a\n* drawn\n.ends amp\n")
    config = tmp_path / "config.toml"
    config.write_text(f'[library]\ncells = ["ref", "amp"]\nschematic = "{tmp_path}/ip/{{cell}}.spice"\n'
                      f'[vars]\nfolded = "{tmp_path}/amp_folded.spice"\n'
                      f'[[cell]]\nname = "amp"\nextracted = "$folded"\n')
    text = crossings.netlist(config)
    assert text.index(".subckt ref") < text.index(".subckt amp")
    assert "* drawn" in text and text.count("* schematic") == 1


def test_missing_extraction_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(f'[library]\ncells = ["amp"]\nschematic = "ip/{{cell}}.spice"\n'
                      f'[[cell]]\nname = "amp"\nextracted = "{tmp_path}/absent.spice"\n')
    with pytest.raises(FileNotFoundError):
        crossings.netlist(config)


def test_project_cells_are_each_defined_once():
    text = crossings.netlist()
    names = crossings.conversion.subcircuits(text)
    assert sorted(names) == ["klaro_amp", "klaro_core", "klaro_ref", "klaro_restore"]


# ----------------------------------------------------------------------------
# Benches at each crossing
# ----------------------------------------------------------------------------
CORNER_CROSSINGS = ("ss_hot", "ff_low_hot", "ff_cold", "tt_passives_wcs", "tt_passives_bcs", "ss_passives_bcs",
                    "ff_passives_wcs")


def test_every_corner_crossing_runs_the_fine_benches():
    benches = {entry[0]: entry[-1] for entry in crossings.CROSSINGS}
    for name in CORNER_CROSSINGS:
        assert {"timing", "fine_timing", "loop", "startup", "core_dc", "fine"} <= set(benches[name]), name


def test_drift_converts_twice_only_at_100_c(monkeypatch):
    calls = []

    def run(folder, name, head, cells, ve_mv, temperature, conversions):
        calls.append((name, ve_mv, temperature, conversions))
        point = {"code": 44 + temperature // 50, "ratio_counts": 44.0 + temperature / 100}
        return point | ({"code_next": 47} if conversions == 2 else {})

    monkeypatch.setattr(crossings.conversion, "run", run)
    row = crossings.run_drift("/work", "/h/header.spice", "/h/cells.spice")
    assert calls == [("conversion_p50mv_0c", 50, 0, 1), ("conversion_p50mv_50c", 50, 50, 1),
                     ("conversion_p50mv_100c", 50, 100, 2)]
    assert (row["count_change"], row["codes"], row["wake_code_step"]) == (2, "44 45 46", 1)


@pytest.mark.parametrize("m, name", [(128, "time_us"), (512, "fine_time_us")])
def test_timing_in_each_mode(monkeypatch, m, name):
    calls = []
    monkeypatch.setattr(crossings.conversion, "run",
                        lambda folder, session, head, cells, ve_mv, m: calls.append((session, ve_mv, m)) or
                        {"time_us": 10.5 if m == 128 else 41.2})
    row = crossings.run_timing("/work", "/h/header.spice", "/h/cells.spice", m)
    assert row == {name: 10.5 if m == 128 else 41.2}
    assert calls[0][1:] == (0, m)


def test_failed_fine_timing_is_written_as_failed(monkeypatch):
    def run(*arguments, **settings):
        raise RuntimeError("ngspice exited with 1")

    monkeypatch.setattr(crossings.conversion, "run", run)
    row = crossings.run_timing("/work", "/h/header.spice", "/h/cells.spice", 512)
    assert row == {"fine_time_us": "failed: ngspice exited with 1"}
