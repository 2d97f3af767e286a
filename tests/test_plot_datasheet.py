# ============================================================================
# test_plot_datasheet.py  tests of the datasheet plots' run readers
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plot_datasheet  # noqa: E402


def test_figures_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * klaro\ncount_m60 = -54\ncount_0 = 0\ntime_us = 6.54\n")
    assert plot_datasheet.figures(log) == {"count_m60": -54.0, "count_0": 0.0, "time_us": 6.54}


@pytest.mark.parametrize("text", ["count_m60 = -5x4\n", "count_0 = nan-ish\n"])
def test_garbled_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.figures(log)


def test_missing_log_and_figure_fail(tmp_path):
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.figures(tmp_path / "run.log")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.need({"count_0": 0.0}, "count_p50", tmp_path / "run.log")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.run_log(tmp_path)


def test_transfer_table(tmp_path):
    table = tmp_path / "model_transfer.csv"
    table.write_text("ve_mv,code\n-60,-53.453\n-58,-51.900\n")
    assert plot_datasheet.transfer_table(table) == ([-60.0, -58.0], [-53.453, -51.9])
    table.write_text("ve,count\n-60,-53\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.transfer_table(table)


def fine_run(folder):
    for corner in plot_datasheet.CORNERS:
        model = folder / "spec" / "model" / corner
        model.mkdir(parents=True)
        (model / "model_fine_transfer.csv").write_text("ve_mv,code\n-20,-84.1\n0,0.6\n20,84.5\n")
        fine = folder / "spec" / "fine" / corner
        fine.mkdir(parents=True)
        (fine / "run.log").write_text("fine_ratio_m20 = -83.3\nfine_ratio_p20 = 84.5\n")
    conv = folder / "spec" / "conv" / "tt"
    conv.mkdir(parents=True)
    (conv / "command.log").write_text("count_fine_p20 = 84\n")


def test_fine_plot_is_written(tmp_path):
    fine_run(tmp_path)
    plot_datasheet.plot_fine(tmp_path, tmp_path)
    assert (tmp_path / "datasheet_fine.png").stat().st_size > 0


@pytest.mark.parametrize("damage", ["spec/conv/tt/command.log", "spec/fine/ss_cold/run.log",
                                    "spec/model/ff_hot/model_fine_transfer.csv"])
def test_fine_plot_needs_every_run(tmp_path, damage):
    fine_run(tmp_path)
    (tmp_path / damage).unlink()
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.plot_fine(tmp_path, tmp_path)


def test_fine_plot_needs_the_conversion_code(tmp_path):
    fine_run(tmp_path)
    (tmp_path / "spec/conv/tt/command.log").write_text("count_p50 = 47\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.plot_fine(tmp_path, tmp_path)
