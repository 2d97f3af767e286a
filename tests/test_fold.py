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
STRIPE_SCHEMATIC = (CASES / "fold_junction_schematic.spice").read_text()
STRIPE_EXTRACTED = (CASES / "fold_junction_extracted.spice").read_text()


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "xX"}


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_stripes_fold_into_schematic_devices():
    text, summary = fold(SCHEMATIC, EXTRACTED, "pair_cell")
    found = devices(text)
    assert found["xleft"] == ("xleft a g tail tail sg13_lv_pmos w=5u l=2u m=2"
                              " as=1.325p ad=0.85p ps=8.03u pd=5.34u pre_layout=0")
    assert found["xright"] == ("xright b g tail tail sg13_lv_pmos w=5u l=2u m=2"
                               " as=1.325p ad=0.95p ps=8.03u pd=5.38u pre_layout=0")
    assert found["xload"] == "xload a b vss vss sg13_lv_nmos w=1u l=1u as=0.19p ad=0.34p ps=1.38u pd=2.68u pre_layout=0"
    assert summary == {"devices": 3, "passives": 1, "stripes": 5, "dummies": 2, "others": 2}


def test_every_capacitor_is_kept():
    text, _ = fold(SCHEMATIC, EXTRACTED, "pair_cell")
    assert "C0 a vss 1.25f" in text and "C1 b vss 1.31f" in text
    assert "xcap a vss cap_cmim w=10u l=10u" in text


def test_ports_keep_the_schematic_order():
    text, _ = fold(SCHEMATIC, EXTRACTED, "pair_cell")
    assert ".subckt pair_cell a b g tail vdd vss" in text


def test_folding_twice_changes_nothing():
    # a device line carries its whole width as m fingers
    once, _ = fold(SCHEMATIC, EXTRACTED, "pair_cell")
    twice, summary = fold(SCHEMATIC, once, "pair_cell")
    assert devices(twice) == devices(once)
    assert summary["stripes"] == 3


# ----------------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------------
# X0 runs the schematic's way round and X1 has drain and source swapped, so
# X1's source junction (1.36p, 8.68u) lands on the device's source side. The
# sums are as 3.06p, ad 1.35p, ps 19.36u and pd 7.48u over two fingers.
STRIPE_DEVICE = "xdev out in vss vss sg13_lv_nmos w=5u l=1u m=2 as=1.53p ad=0.675p ps=9.68u pd=3.74u pre_layout=0"
SUMS = {"as": 3.06e-12, "ad": 1.35e-12, "ps": 19.36e-6, "pd": 7.48e-6}


def test_junctions_add_up_in_the_device_orientation():
    text, summary = fold(STRIPE_SCHEMATIC, STRIPE_EXTRACTED, "stripe_cell")
    assert devices(text) == {"xdev": STRIPE_DEVICE}
    params = dict(word.split("=") for word in STRIPE_DEVICE.split() if "=" in word)
    fingers = int(params["m"])
    for key, total in SUMS.items():
        assert fingers * fold_extracted.number(params[key]) == pytest.approx(total, rel=1e-12)
    assert params["pre_layout"] == "0"
    assert "C0 out vss 0.82f" in text
    assert summary == {"devices": 1, "passives": 0, "stripes": 2, "dummies": 0, "others": 1}


def test_junctions_do_not_depend_on_stripe_order():
    lines = STRIPE_EXTRACTED.splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.startswith("X0 "))
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    reordered = "".join(lines)
    assert reordered.index("X1 ") < reordered.index("X0 ")
    text, _ = fold(STRIPE_SCHEMATIC, reordered, "stripe_cell")
    assert devices(text) == {"xdev": STRIPE_DEVICE}


# (text replaced in the extraction, text put there, expected message)
JUNCTION_FAULTS = {
    "missing_ps": ("as=0.4p ps=2.1u ", "as=0.4p ", "X1 carries no ps"),
    "missing_all": ("ad=0.95p pd=5.38u as=1.7p ps=10.68u ", "", "X0 carries no as, ad, ps, pd"),
    "garbled_ad": ("ad=0.95p", "ad=0.9.5p", "X0: ad: not a number"),
    "empty_as": ("as=0.4p", "as=", "X1: as: not a number"),
    "negative_pd": ("pd=8.68u", "pd=-8.68u", "X1: pd: negative"),
}


@pytest.mark.parametrize("old, new, message", JUNCTION_FAULTS.values(), ids=JUNCTION_FAULTS.keys())
def test_junction_fault_fails(old, new, message):
    assert old in STRIPE_EXTRACTED
    with pytest.raises(FoldError, match=message):
        fold(STRIPE_SCHEMATIC, STRIPE_EXTRACTED.replace(old, new, 1), "stripe_cell")


# ----------------------------------------------------------------------------
# Faults that must fail
# ----------------------------------------------------------------------------
# (text replaced in the extraction, text put there, expected message)
FAULTS = {
    # a stripe of xleft drawn on b must not be counted as xleft
    "swapped_nets": ("X1 tail g a tail", "X1 tail g b tail", "xleft: extracted width 5.000 um against 10.000 um"),
    "missing_stripe": ("X3 tail g b tail sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=2u pre_layout=0\n", "",
                       "xright: extracted width 5.000 um"),
    "doubled_width": ("X2 b g tail tail sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u",
                      "X2 b g tail tail sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u m=2",
                      "xright: extracted width 15.000 um"),
    # m fingers of one width cannot stand for stripes of two widths
    "unequal_stripes": ("X3 tail g b tail sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u",
                        "X3 tail g b tail sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=4u",
                        "xright: stripes of 5.000 um and 4.000 um"),
    "unknown_device": ("X6 a b vss vss", "X6 a g vss vss", "matches no schematic device"),
    "absent_device": ("X6 a b vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0\n", "",
                      "xload has no extracted stripe"),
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


# ----------------------------------------------------------------------------
# Resistors, capacitors and bipolars
# ----------------------------------------------------------------------------
PASSIVE_SCHEMATIC = (CASES / "fold_passive_schematic.spice").read_text()
PASSIVE_EXTRACTED = (CASES / "fold_passive_extracted.spice").read_text()


def test_passives_keep_their_drawn_values_under_schematic_names():
    text, summary = fold(PASSIVE_SCHEMATIC, PASSIVE_EXTRACTED, "bias_cell")
    found = devices(text)
    assert found["xres_1"] == "xres_1 mid top vss rppd w=0.5u l=69.98u b=0"
    assert found["xres_2"] == "xres_2 mid vss vss rppd w=0.5u l=69.98u b=0"
    assert found["xbjt"] == "xbjt vbe vbe vss vss npn13G2 le=0.9u we=0.07u Nx=1"
    assert found["xcomp"] == "xcomp out vdd cap_cmim l=50u w=50u"
    assert "C0 top vss 2.41f" in text and "C1 out vss 0.77f" in text
    assert not any(name.startswith("X") for name in found)
    assert summary == {"devices": 1, "passives": 4, "stripes": 1, "dummies": 1, "others": 2}


def test_passives_stay_in_the_extraction_order():
    # the kit draws mismatch per instance in netlist order
    text, _ = fold(PASSIVE_SCHEMATIC, PASSIVE_EXTRACTED, "bias_cell")
    order = [line.split()[0] for line in text.splitlines() if line[:1] in "xXC"]
    assert order == ["xsource", "xres_1", "xres_2", "xbjt", "xcomp", "C0", "C1"]


def test_a_capacitor_keeps_its_plates_in_order():
    flipped = PASSIVE_EXTRACTED.replace("X5 out vdd cap_cmim", "X5 vdd out cap_cmim")
    with pytest.raises(FoldError, match=r"X5 \(cap_cmim on vdd out\) matches no schematic device"):
        fold(PASSIVE_SCHEMATIC, flipped, "bias_cell")


# (text replaced in the extraction, text put there, expected message)
PASSIVE_FAULTS = {
    "resistor_on_other_net": ("X3 mid vss vss rppd", "X3 mid vdd vss rppd", r"X3 \(rppd on mid vdd vss\) matches no"),
    "resistor_drawn_twice": ("X2 vss vss vss rppd", "X2 mid vss vss rppd", "xres_2 is drawn as more than one rppd"),
    "missing_resistor": ("X3 mid vss vss rppd w=0.5u l=69.98u b=0\n", "", "xres_2 has no extracted rppd"),
    "missing_bipolar": ("X4 vbe vbe vss vss npn13G2 le=0.9u we=0.07u Nx=1\n", "", "xbjt has no extracted npn13G2"),
    "bipolar_emitter_open": ("X4 vbe vbe vss vss", "X4 vbe vbe e1 vss", r"X4 \(npn13G2 on vbe vbe e1 vss\)"),
    "bipolar_terminal_lost": ("X4 vbe vbe vss vss npn13G2", "X4 vbe vbe vss npn13G2", "X4 .npn13G2. has 3 terminals"),
    "missing_capacitor": ("X5 out vdd cap_cmim l=50u w=50u\n", "", "xcomp has no extracted cap_cmim"),
    "unknown_model": ("X5 out vdd cap_cmim", "X5 out vdd cap_rfcmim", "cannot place X5: model cap_rfcmim"),
}


@pytest.mark.parametrize("old, new, message", PASSIVE_FAULTS.values(), ids=PASSIVE_FAULTS.keys())
def test_passive_fault_fails(old, new, message):
    assert old in PASSIVE_EXTRACTED
    with pytest.raises(FoldError, match=message):
        fold(PASSIVE_SCHEMATIC, PASSIVE_EXTRACTED.replace(old, new, 1), "bias_cell")


def test_passives_fold_twice_unchanged():
    once, _ = fold(PASSIVE_SCHEMATIC, PASSIVE_EXTRACTED, "bias_cell")
    twice, summary = fold(PASSIVE_SCHEMATIC, once, "bias_cell")
    assert devices(twice) == devices(once)
    assert summary["passives"] == 4


# ----------------------------------------------------------------------------
# Finger forms
# ----------------------------------------------------------------------------
def test_ng_form_writes_whole_devices_with_summed_junctions():
    text, _ = fold(STRIPE_SCHEMATIC, STRIPE_EXTRACTED, "stripe_cell", fingers="ng")
    assert devices(text) == {"xdev": "xdev out in vss vss sg13_lv_nmos w=10u l=1u ng=2"
                                     " as=3.06p ad=1.35p ps=19.36u pd=7.48u pre_layout=0"}


def test_both_forms_keep_one_line_order():
    m_form, _ = fold(SCHEMATIC, EXTRACTED, "pair_cell")
    ng_form, _ = fold(SCHEMATIC, EXTRACTED, "pair_cell", fingers="ng")
    names = [[line.split()[0] for line in text.splitlines()] for text in (m_form, ng_form)]
    assert names[0] == names[1]
    assert "xleft a g tail tail sg13_lv_pmos w=10u l=2u ng=2" in ng_form


def test_unknown_finger_form_fails():
    with pytest.raises(FoldError, match="fingers must be m or ng"):
        fold(SCHEMATIC, EXTRACTED, "pair_cell", fingers="nf")
