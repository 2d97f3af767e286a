#!/usr/bin/env python3
# ============================================================================
# fold_extracted.py  Fold extracted finger devices into schematic devices
# ============================================================================
"""Fold the flat netlist of `signoff extract` back into the schematic's devices.

Magic writes one device for each gate stripe under generated names. Each one is
matched to the schematic device with the same model, length and terminal nets
(drain and source either way round), the widths of a device's stripes must add
up to the schematic's width, and the device is written once, under the
schematic's name, width and finger count. A layout-only dummy with its drain
and source on one net is dropped. Every capacitor of the extraction is kept.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
WIDTH_TOLERANCE = 0.01
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class FoldError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def number(text):
    """A SPICE number such as 5u, 0.5e-6 or 1.2f."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not found:
        raise FoldError(f"not a number: {text!r}")
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise FoldError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """(ports, element lines) of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name.lower():
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif head == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise FoldError(f"no complete subcircuit {name} in the netlist")


def element(line):
    """(name, nodes, model, params) of an X or M element line, or None for any other."""
    words = line.split()
    if words[0][0].lower() not in "xm":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return words[0], positional[:-1], positional[-1], params


# ----------------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------------
def mos_key(model, nodes, length):
    drain, gate, source, bulk = nodes
    return model, gate, bulk, frozenset((drain, source)), round(length * 1e9)


def fold(schematic_text, extracted_text, cell):
    """The folded netlist's text and a summary {name: stripes}."""
    schematic_ports, schematic_body = subcircuit(schematic_text, cell)
    extracted_ports, extracted_body = subcircuit(extracted_text, cell)
    if [port.lower() for port in schematic_ports] != [port.lower() for port in extracted_ports]:
        raise FoldError(f"ports differ: schematic {schematic_ports}, extracted {extracted_ports}")

    # schematic devices by terminal nets
    devices, by_key = {}, {}
    for line in schematic_body:
        parsed = element(line)
        if parsed is None or parsed[2] not in MOS_MODELS:
            continue
        name, nodes, model, params = parsed
        key = mos_key(model, nodes, number(params["l"]))
        if key in by_key:
            raise FoldError(f"{name} and {by_key[key]} share model, length and nets, so stripes cannot be told apart")
        devices[name] = (nodes, model, params)
        by_key[key] = name

    # extracted stripes to schematic devices
    width = defaultdict(float)
    stripes = defaultdict(int)
    kept, dropped = [], 0
    for line in extracted_body:
        parsed = element(line)
        if parsed is None or parsed[2] not in MOS_MODELS:
            if line[0].lower() == "m":
                raise FoldError(f"unknown device model in: {line}")
            kept.append(line)
            continue
        name, nodes, model, params = parsed
        if len(nodes) != 4:
            raise FoldError(f"{name} has {len(nodes)} terminals")
        key = mos_key(model, nodes, number(params["l"]))
        owner = by_key.get(key)
        if owner is None:
            if nodes[0] == nodes[2]:
                dropped += 1
                continue
            raise FoldError(f"extracted {name} on {nodes} matches no schematic device")
        width[owner] += number(params["w"]) * int(number(params.get("m", "1")))
        stripes[owner] += 1

    # widths against the schematic
    lines = []
    for name, (nodes, model, params) in devices.items():
        drawn = number(params["w"])
        if not stripes[name]:
            raise FoldError(f"schematic device {name} has no extracted stripe")
        if abs(width[name] - drawn) > WIDTH_TOLERANCE * drawn:
            raise FoldError(f"{name}: extracted width {width[name] * 1e6:.3f} um against {drawn * 1e6:.3f} um")
        settings = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"{name} {' '.join(nodes)} {model} {settings}")

    text = "\n".join([
        f"* {cell} folded from the extracted layout by layout/fold_extracted.py",
        f".subckt {cell} {' '.join(schematic_ports)}",
        *lines,
        *kept,
        f".ends {cell}",
    ]) + "\n"
    return text, {"devices": len(lines), "stripes": sum(stripes.values()), "dummies": dropped, "others": len(kept)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("--cell", default="klaro_core")
    args = parser.parse_args()
    try:
        text, summary = fold(Path(args.schematic).read_text(), Path(args.extracted).read_text(), args.cell)
    except (FoldError, OSError, KeyError, ValueError) as error:
        print(f"fold_extracted: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"fold_extracted: {summary['stripes']} stripes into {summary['devices']} devices, "
          f"{summary['dummies']} dummies dropped, {summary['others']} other elements kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
