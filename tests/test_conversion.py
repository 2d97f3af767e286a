# ============================================================================
# test_conversion.py  tests of the conversion sessions' measurement code
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import conversion  # noqa: E402

CELLS = Path(__file__).resolve().parent / "cases" / "deck_cells.spice"

LOG = """\
t_valid             =  1.654113e-05
code = 46
time_us = 6.0421
ratio_counts = 45.9821
"""

TWO = LOG + "code_next = 47\n"


def test_known_session():
    assert conversion.parse(LOG) == {"code": 46, "time_us": pytest.approx(6.0421), "ratio_counts": pytest.approx(45.9821)}


def test_negative_code():
    assert conversion.parse(LOG.replace("code = 46", "code = -12"))["code"] == -12


def test_second_conversion():
    figures = conversion.parse(TWO, conversions=2)
    assert (figures["code"], figures["code_next"]) == (46, 47)


@pytest.mark.parametrize("text, conversions", [
    ("", 1),
    (LOG.replace("code = 46\n", ""), 1),
    (LOG.replace("time_us = 6.0421\n", ""), 1),
    (LOG.replace("ratio_counts = 45.9821\n", ""), 1),
    (LOG + "code = 45\n", 1),
    (LOG.replace("46", "4x6"), 1),
    (LOG.replace("code = 46", "code = 46.5"), 1),
    (LOG, 2),
    (TWO.replace("code_next = 47", "code_next = 4.7e"), 2),
    (LOG + " meas tran t_valid when v(valid)=0.6 rise=1 failed!\n", 1),
    (LOG + "Error: measure  t_valid  when(WHEN) : out of interval\n", 1),
    (LOG + "This VVP simulation has already run and can not be reused\n", 1),
])
def test_missing_or_garbled_log_fails(text, conversions):
    with pytest.raises((RuntimeError, ValueError)):
        conversion.parse(text, conversions=conversions)


def test_exit_code_fails():
    with pytest.raises(RuntimeError):
        conversion.parse(LOG, returncode=1)


def test_deck_sets_input_temperature_and_count_after_header():
    text = conversion.deck("/h/header.spice", CELLS, -60, 100, 2)
    lines = text.splitlines()
    assert lines.index(".include /h/header.spice") < lines.index(".temp 100")
    assert ".param ve = -0.06" in lines
    assert ".csparam conversions = 2" in lines
    assert "$ROOT" not in text
    assert ".subckt klaro " in text


def test_deck_keeps_the_header_temperature():
    assert ".temp" not in conversion.deck("/h/header.spice", CELLS, 50)


def test_session_names():
    assert conversion.session_name(-60) == "conversion_m60mv"
    assert conversion.session_name(50, 100.0) == "conversion_p50mv_100c"
    assert conversion.session_name(0, 0) == "conversion_0mv_0c"
    assert conversion.session_name(20, 27.0, conversion.FINE_M) == "fine_p20mv_27c"


def test_settings_follow_the_fixture_parameters():
    text = conversion.deck("/h/header.spice", CELLS, 50, settings=(".param t_ramp = 10u",))
    lines = text.splitlines()
    fixture = next(index for index, line in enumerate(lines) if line.startswith(".param t_ramp = 1u"))
    assert fixture < lines.index(".param t_ramp = 10u") < lines.index(".control")


def test_fine_deck_raises_the_fine_pin_after_the_fixture():
    lines = conversion.deck("/h/header.spice", CELLS, 20, m=512).splitlines()
    fixture = next(index for index, line in enumerate(lines) if line.startswith(".param trim_code = 16  fine_mode = 0"))
    assert fixture < lines.index(".param fine_mode = 1") < lines.index(".control")
    assert ".csparam stop_count = 512" in lines
    assert lines.index(".param fine_mode = 1") < lines.index(".option reltol=3e-4") < lines.index(".control")


def test_coarse_deck_holds_the_fine_pin_low():
    lines = conversion.deck("/h/header.spice", CELLS, 20).splitlines()
    assert ".param fine_mode = 0" in lines
    assert ".param fine_mode = 1" not in lines
    assert ".csparam stop_count = 128" in lines
    assert not any(line.startswith(".option") for line in lines)


@pytest.mark.parametrize("m", [256, 0, True, "512"])
def test_other_stop_counts_fail(m):
    with pytest.raises(ValueError):
        conversion.deck("/h/header.spice", CELLS, 20, m=m)


# ----------------------------------------------------------------------------
# Fixtures and cells
# ----------------------------------------------------------------------------
def fixture_deck(folder, extra=""):
    (folder / "amp.spice").write_text(".subckt amp out in vdd vss\nr1 out in 1k\n.ends amp\n")
    (folder / "bias.spice").write_text(".subckt bias out vdd vss\nr1 out vss 1k\n.ends bias\n")
    deck = folder / "deck.spice"
    deck.write_text(f"* fixture deck\n.include {folder}/amp.spice\n.include {folder}/bias.spice\n{extra}"
                    "xa a b vdd 0 amp\nxb b vdd 0 bias\n.control\nop\n.endc\n.end\n")
    return deck


def test_a_fixture_that_is_a_cell_enters_once(tmp_path):
    deck = fixture_deck(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt amp out in vdd vss\nr9 out in 2k\n.ends amp\n")
    text = conversion.with_cells(deck, tmp_path / "header.spice", cells)
    assert conversion.subcircuits(text) == ["bias"]
    assert "r9" not in text and ".subckt bias out vdd vss" in text


def test_cells_defined_twice_fail(tmp_path):
    deck = fixture_deck(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt core a\n.ends core\n.subckt CORE a\n.ends core\n")
    with pytest.raises(RuntimeError, match="defined more than once in the deck: core"):
        conversion.with_cells(deck, tmp_path / "header.spice", cells)


def test_a_deck_that_defines_a_cell_itself_fails(tmp_path):
    deck = fixture_deck(tmp_path, extra=".subckt amp out in vdd vss\n.ends amp\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt amp out in vdd vss\n.ends amp\n")
    with pytest.raises(RuntimeError, match="defined more than once in the deck: amp"):
        conversion.with_cells(deck, tmp_path / "header.spice", cells)


def test_an_include_of_a_cell_and_a_fixture_fails(tmp_path):
    deck = fixture_deck(tmp_path)
    (tmp_path / "bias.spice").write_text(".subckt bias out\n.ends bias\n.subckt amp out in vdd vss\n.ends amp\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt amp out in vdd vss\n.ends amp\n")
    with pytest.raises(RuntimeError, match="defines cells and fixtures together"):
        conversion.with_cells(deck, tmp_path / "header.spice", cells)


@pytest.mark.parametrize("deck", ["startup", "loop", "rings", "core_dc", "conversion"])
def test_project_decks_build_with_all_four_cells(deck):
    # the cells come in once, through the include of CELLS
    text = conversion.with_cells(conversion.ROOT / "tb" / f"{deck}.spice", "/h/header.spice", CELLS)
    assert f".include {CELLS}" in text.splitlines()
    assert not {"klaro_ref", "klaro_amp", "klaro_core", "klaro_restore"} & set(conversion.subcircuits(text))


def test_a_missing_cells_file_fails():
    with pytest.raises(FileNotFoundError):
        conversion.deck("/h/header.spice", "/h/absent.spice", 20)


# ----------------------------------------------------------------------------
# Supply current inside the first conversion
# ----------------------------------------------------------------------------
def test_supply_current_is_read_where_the_session_printed_it():
    assert conversion.parse(LOG + "idd_analog_ua = 82.61\n")["idd_analog_ua"] == pytest.approx(82.61)
    assert "idd_analog_ua" not in conversion.parse(LOG)


def test_two_supply_lines_fail():
    with pytest.raises(RuntimeError, match="at most one idd_analog_ua"):
        conversion.parse(LOG + "idd_analog_ua = 82.61\nidd_analog_ua = 80.0\n")


def test_the_deck_averages_the_supply_inside_the_first_conversion():
    text = conversion.deck("/h/header.spice", CELLS, 0)
    assert "save v(vdd) i(vsupply)" in text
    assert "meas tran i_mean avg i(vsupply) from=12.5u to=14.5u" in text
    assert "let idd_analog_ua = -i_mean * 1e6" in text
