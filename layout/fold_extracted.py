#!/usr/bin/env python3
# ============================================================================
# fold_extracted.py  Fold extracted finger devices into schematic devices
# ============================================================================
"""Fold the flat netlist of `signoff extract` back into the schematic's devices.

Magic writes one device for each gate stripe under generated names. Each one is
matched to the schematic device with the same model, length and terminal nets
(drain and source either way round), the widths of a device's stripes must add
up to the schematic's width, and the device is written once, under the
schematic's name, as m equal fingers of one stripe's width. It carries the
drawn junctions (as, ad, ps, pd) of its stripes, summed in its own orientation
and shared evenly among its fingers, and pre_layout=0, because the kit's
pre-layout allowance for overlap and fringe capacitance would come on top of
the extracted wiring. A layout-only dummy with its drain and source on one net
is dropped. Every capacitor of the extraction is kept.

Resistors, capacitors and bipolar transistors of the kit are matched the same
way, by model and terminal nets, and written once under the schematic's name
with their drawn values. A dummy resistor with both ends on one net is dropped.

The fingers are given as m, not ng, because the kit divides a device's outer
fringe capacitance by ng. Written with ng, the ring devices lose about 13 fF a
node against their stripes and the rings run 5 % fast.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVES = {"rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2, "npn13g2": 4}   # model -> terminals
RESISTORS = ("rppd", "rhigh", "rsil")
JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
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


def passive_key(model, nodes):
    """A resistor's ends either way round, a capacitor's or transistor's terminals in order."""
    model = model.lower()
    if model in RESISTORS:
        return model, frozenset(nodes[:2]), nodes[2]
    return (model, *nodes)


def junctions(name, params):
    """{as, ad, ps, pd} of one stripe in m2 and m."""
    missing = [key for key in JUNCTIONS if key not in params]
    if missing:
        raise FoldError(f"{name} carries no {', '.join(missing)}")
    found = {}
    for key in JUNCTIONS:
        try:
            found[key] = number(params[key])
        except FoldError as error:
            raise FoldError(f"{name}: {key}: {error}") from None
        if found[key] < 0:
            raise FoldError(f"{name}: {key}: negative {params[key]!r}")
    return found


def spice_value(value, key):
    """An area in p (um2), or a width or perimeter in u, to ten digits."""
    suffix, scale = ("p", 1e-12) if key in ("as", "ad") else ("u", 1e-6)
    return f"{value / scale:.10g}{suffix}"


def fold(schematic_text, extracted_text, cell, fingers="m"):
    """The folded netlist's text and a summary {name: stripes}.

    fingers="ng" writes each device whole, with its fingers as ng and its
    junctions summed, for comparing the two forms' mismatch draws.
    """
    if fingers not in ("m", "ng"):
        raise FoldError(f"fingers must be m or ng, got {fingers!r}")
    schematic_ports, schematic_body = subcircuit(schematic_text, cell)
    extracted_ports, extracted_body = subcircuit(extracted_text, cell)
    if [port.lower() for port in schematic_ports] != [port.lower() for port in extracted_ports]:
        raise FoldError(f"ports differ: schematic {schematic_ports}, extracted {extracted_ports}")

    # schematic devices by terminal nets
    devices, by_key = {}, {}
    passives, by_passive = {}, {}
    for line in schematic_body:
        parsed = element(line)
        if parsed is None:
            continue
        name, nodes, model, params = parsed
        if model.lower() in PASSIVES:
            key = passive_key(model, nodes)
            if key in by_passive:
                raise FoldError(f"{name} and {by_passive[key]} share model and nets, so they cannot be told apart")
            passives[name] = model
            by_passive[key] = name
            continue
        if model not in MOS_MODELS:
            continue
        key = mos_key(model, nodes, number(params["l"]))
        if key in by_key:
            raise FoldError(f"{name} and {by_key[key]} share model, length and nets, so stripes cannot be told apart")
        devices[name] = (nodes, model, params)
        by_key[key] = name

    # extracted stripes to schematic devices
    width = defaultdict(float)
    finger = {}
    finger_count = defaultdict(int)
    junction = defaultdict(lambda: dict.fromkeys(JUNCTIONS, 0.0))
    stripes = defaultdict(int)
    kept, dropped = [], 0
    placed = {}
    for line in extracted_body:
        parsed = element(line)
        if parsed is None:
            kept.append(line)
            continue
        name, nodes, model, params = parsed
        if model.lower() in PASSIVES:
            if len(nodes) != PASSIVES[model.lower()]:
                raise FoldError(f"{name} ({model}) has {len(nodes)} terminals")
            if model.lower() in RESISTORS and nodes[0] == nodes[1]:
                dropped += 1
                continue
            owner = by_passive.get(passive_key(model, nodes))
            if owner is None:
                raise FoldError(f"extracted {name} ({model} on {' '.join(nodes)}) matches no schematic device")
            if owner in placed:
                raise FoldError(f"{owner} is drawn as more than one {model}, which the fold cannot place")
            values = line.split(None, 1)[1].split()[len(nodes) + 1:]
            placed[owner] = f"{owner} {' '.join(nodes)} {model} {' '.join(values)}".rstrip()
            kept.append(placed[owner])
            continue
        if model not in MOS_MODELS:
            raise FoldError(f"cannot place {name}: model {model} is neither a MOS nor a known passive")
        if len(nodes) != 4:
            raise FoldError(f"{name} has {len(nodes)} terminals")
        key = mos_key(model, nodes, number(params["l"]))
        owner = by_key.get(key)
        if owner is None:
            if nodes[0] == nodes[2]:
                dropped += 1
                continue
            raise FoldError(f"extracted {name} on {nodes} matches no schematic device")
        count = int(number(params.get("m", "1")))
        stripe = number(params["w"])
        finger.setdefault(owner, stripe)
        if abs(stripe - finger[owner]) > WIDTH_TOLERANCE * finger[owner]:
            raise FoldError(f"{owner}: stripes of {finger[owner] * 1e6:.3f} um and {stripe * 1e6:.3f} um "
                            "cannot be written as equal fingers")
        width[owner] += stripe * count
        finger_count[owner] += count
        stripes[owner] += 1

        # A stripe drawn with drain and source the other way round brings its
        # source junction to the device's drain.
        swapped = nodes[0] != devices[owner][0][0]
        for key, value in junctions(name, params).items():
            junction[owner][SWAPPED[key] if swapped else key] += value * count

    # widths against the schematic
    lines = []
    for name, (nodes, model, params) in devices.items():
        drawn = number(params["w"])
        if not stripes[name]:
            raise FoldError(f"schematic device {name} has no extracted stripe")
        if abs(width[name] - drawn) > WIDTH_TOLERANCE * drawn:
            raise FoldError(f"{name}: extracted width {width[name] * 1e6:.3f} um against {drawn * 1e6:.3f} um")

        # device line
        count = finger_count[name]
        share = count if fingers == "m" else 1
        settings = []
        for key, value in params.items():
            if key == "w":
                settings.append(f"w={spice_value(drawn / share, key)}")
            elif key not in ("ng", "m", "pre_layout", *JUNCTIONS):
                settings.append(f"{key}={value}")
        if count > 1:
            settings.append(f"{fingers}={count}")
        settings += [f"{key}={spice_value(junction[name][key] / share, key)}" for key in JUNCTIONS]
        lines.append(f"{name} {' '.join(nodes)} {model} {' '.join(settings)} pre_layout=0")

    for name, model in passives.items():
        if name not in placed:
            raise FoldError(f"schematic device {name} has no extracted {model}")

    text = "\n".join([
        f"* {cell} folded from the extracted layout by layout/fold_extracted.py",
        f".subckt {cell} {' '.join(schematic_ports)}",
        *lines,
        *kept,
        f".ends {cell}",
    ]) + "\n"
    return text, {"devices": len(lines), "passives": len(passives), "stripes": sum(stripes.values()),
                  "dummies": dropped, "others": len(kept) - len(passives)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("--cell", default="klaro_core")
    parser.add_argument("--fingers", choices=("m", "ng"), default="m")
    args = parser.parse_args()
    try:
        text, summary = fold(Path(args.schematic).read_text(), Path(args.extracted).read_text(), args.cell, args.fingers)
    except (FoldError, OSError, KeyError, ValueError) as error:
        print(f"fold_extracted: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"fold_extracted: {summary['stripes']} stripes into {summary['devices']} devices, "
          f"{summary['passives']} passive devices placed, "
          f"{summary['dummies']} dummies dropped, {summary['others']} other elements kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
