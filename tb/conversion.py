#!/usr/bin/env python3
# ============================================================================
# conversion.py  whole-circuit conversion sessions at one input
# ============================================================================
"""Write and run tb/conversion.spice with signoff's header and cells, and read
its codes. The controller's Icarus simulation can run only once in an ngspice
session, so every input or temperature gets a session of its own.
"""

import re
from pathlib import Path

import spice_run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "conversion.spice"
COARSE_M = 128
FINE_M = 512

# A fine session runs at the loosest tolerance that the convergence study
# accepts for the fine conversions (doc/closing.rst, section 6). The coarse
# sessions stay at the configuration's 1e-4.
FINE_RELTOL = "3e-4"


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return [name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)]


def inline(path, cells=()):
    """A deck's text with its $ROOT includes written out, as signoff does for decks.

    An included file that defines one of cells is left out, because signoff
    supplies the cells and drops the deck's own copies of them.
    """
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        found = re.match(r"\.include\s+(\S+)", line, re.I)
        if not found:
            lines.append(line)
            continue
        included = Path(found[1])
        defined = set(subcircuits(included.read_text()))
        if defined & set(cells):
            if not defined <= set(cells):
                raise RuntimeError(f"{included} defines cells and fixtures together: {sorted(defined)}")
            continue
        lines.extend(inline(included, cells))
    return lines


def single_definitions(*texts):
    """Fail if the texts together define a subcircuit twice."""
    names = [name for text in texts for name in subcircuits(text)]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RuntimeError(f"defined more than once in the deck: {', '.join(twice)}")


def with_cells(path, header, netlist, *extra, settings=()):
    """A deck written out with signoff's header and cells, and extra lines, after its title.

    settings go right before the control block, after the fixture's own
    parameters, so that they take the place of those.
    """
    cells = Path(netlist).read_text()
    body = inline(path, subcircuits(cells))
    control = next(index for index, line in enumerate(body) if line.lower().startswith(".control"))
    lines = [body[0], f".include {header}", f".include {netlist}", *extra, *body[1:control], *settings, *body[control:]]
    text = "\n".join(lines) + "\n"
    single_definitions(cells, text)
    return text


def deck(header, netlist, ve_mv, temperature=None, conversions=1, settings=(), m=COARSE_M):
    """The conversion deck at Ve = ve_mv, at the header's temperature unless one is given.

    m is the stop count, 128 in the coarse mode and 512 with the fine pin high.
    """
    if m not in (COARSE_M, FINE_M) or isinstance(m, bool):
        raise ValueError(f"m must be {COARSE_M} or {FINE_M}, got {m!r}")
    extra = [f".param ve = {ve_mv / 1000:g}", f".csparam conversions = {conversions}", f".csparam stop_count = {m}"]
    if temperature is not None:
        extra.insert(0, f".temp {float(temperature):g}")
    mode = [f".param fine_mode = {int(m == FINE_M)}"]
    if m == FINE_M:
        mode.append(f".option reltol={FINE_RELTOL}")
    return with_cells(DECK, header, netlist, *extra, settings=(*mode, *settings))


def parse(text, returncode=0, conversions=1):
    """{figure: value} of one session. An error, a failed measure or a missing figure fails.

    idd_analog_ua is there only where the session covered its window.
    """
    spice_run.check_log(text, returncode)
    names = ["code", "time_us", "ratio_counts"]
    if conversions > 1:
        names.append("code_next")
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            raise RuntimeError(f"expected one {name} line, got {len(found)}")
        figures[name] = float(found[0])
    found = re.findall(r"(?m)^idd_analog_ua = (\S+)$", text)
    if len(found) > 1:
        raise RuntimeError(f"expected at most one idd_analog_ua line, got {len(found)}")
    if found:
        figures["idd_analog_ua"] = float(found[0])
    for name in ("code", "code_next"):
        if name in figures:
            if not figures[name].is_integer():
                raise RuntimeError(f"{name} is not a whole count: {figures[name]}")
            figures[name] = int(figures[name])
    return figures


def run(folder, name, header, netlist, ve_mv, temperature=None, conversions=1, settings=(), m=COARSE_M):
    """Run one session in folder as NAME.sp and return its figures."""
    done = spice_run.run(folder, name, deck(header, netlist, ve_mv, temperature, conversions, settings, m))
    return parse(done.stdout + done.stderr, done.returncode, conversions)


def session_name(ve_mv, temperature=None, m=COARSE_M):
    """conversion_m60mv, conversion_p50mv_100c, fine_p20mv: the session of one input, temperature and mode."""
    sign = "m" if ve_mv < 0 else "p" if ve_mv > 0 else ""
    name = f"{'fine' if m == FINE_M else 'conversion'}_{sign}{abs(ve_mv):g}mv"
    return name if temperature is None else f"{name}_{float(temperature):g}c"
