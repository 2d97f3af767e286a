# ============================================================================
# test_fold.py  Tests of the extracted-netlist fold
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import fold_extracted  # noqa: E402
from fold_extracted import FoldError, fold  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = (CASES / "fold_schematic.spice").read_text()
EXTRACTED = (CASES / "fold_extracted.spice").read_text()


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "xX"}


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_stripes_fold_into_schematic_devices():
    text, summary = fold(SCHEMATIC, EXTRACTED, "pair_cell")
    found = devices(text)
    assert found["xleft"] == "xleft a g tail tail sg13_lv_pmos w=10u l=2u ng=2"
    assert found["xright"] == "xright b g tail tail sg13_lv_pmos w=10u l=2u ng=2"
    assert found["xload"] == "xload a b vss vss sg13_lv_nmos w=1u l=1u"
    assert summary == {"devices": 3, "stripes": 5, "dummies": 2, "others": 3}


def test_every_capacitor_is_kept():
    text, _ = fold(SCHEMATIC, EXTRACTED, "pair_cell")
    assert "C0 a vss 1.25f" in text and "C1 b vss 1.31f" in text
    assert "X7 a vss cap_cmim w=10u l=10u" in text


def test_ports_keep_the_schematic_order():
    text, _ = fold(SCHEMATIC, EXTRACTED, "pair_cell")
    assert ".subckt pair_cell a b g tail vdd vss" in text


def test_folding_twice_changes_nothing():
    # a device line carries its whole width, whatever its finger count
    once, _ = fold(SCHEMATIC, EXTRACTED, "pair_cell")
    twice, summary = fold(SCHEMATIC, once, "pair_cell")
    assert devices(twice) == devices(once)
    assert summary["stripes"] == 3


# ----------------------------------------------------------------------------
# Faults that must fail
# ----------------------------------------------------------------------------
# (text replaced in the extraction, text put there, expected message)
FAULTS = {
    # a stripe of xleft drawn on b must not be counted as xleft
    "swapped_nets": ("X1 tail g a tail", "X1 tail g b tail", "xleft: extracted width 5.000 um against 10.000 um"),
    "missing_stripe": ("X3 tail g b tail sg13_lv_pmos w=5u l=2u\n", "", "xright: extracted width 5.000 um"),
    "doubled_width": ("X2 b g tail tail sg13_lv_pmos w=5u", "X2 b g tail tail sg13_lv_pmos w=10u",
                      "xright: extracted width 15.000 um"),
    "unknown_device": ("X6 a b vss vss", "X6 a g vss vss", "matches no schematic device"),
    "absent_device": ("X6 a b vss vss sg13_lv_nmos w=1u l=1u\n", "", "xload has no extracted stripe"),
    "port_order": ("pair_cell a b g", "pair_cell b a g", "ports differ"),
    "missing_end": (".ends pair_cell", "", "no complete subcircuit"),
    "garbled_width": ("w=5u l=2u as=1.7p", "w=five l=2u as=1.7p", "not a number"),
}


@pytest.mark.parametrize("old, new, message", FAULTS.values(), ids=FAULTS.keys())
def test_fault_fails(old, new, message):
    assert old in EXTRACTED
    with pytest.raises(FoldError, match=message):
        fold(SCHEMATIC, EXTRACTED.replace(old, new, 1), "pair_cell")


def test_numbers():
    assert fold_extracted.number("5u") == pytest.approx(5e-6)
    assert fold_extracted.number("1.2f") == pytest.approx(1.2e-15)
    assert fold_extracted.number("0.5e-6") == pytest.approx(5e-7)
    assert fold_extracted.number("2meg") == pytest.approx(2e6)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_command_writes_and_fails(tmp_path):
    script = ROOT / "layout" / "fold_extracted.py"
    out = tmp_path / "new" / "folded.spice"
    done = subprocess.run([sys.executable, script, CASES / "fold_schematic.spice", CASES / "fold_extracted.spice",
                           out, "--cell", "pair_cell"], capture_output=True, text=True)
    assert done.returncode == 0 and "5 stripes into 3 devices" in done.stdout
    assert out.exists()
    missing = subprocess.run([sys.executable, script, CASES / "fold_schematic.spice", tmp_path / "absent.spice",
                              tmp_path / "never.spice", "--cell", "pair_cell"], capture_output=True, text=True)
    assert missing.returncode == 1 and not (tmp_path / "never.spice").exists()
