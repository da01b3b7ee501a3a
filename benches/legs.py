#!/usr/bin/env python3
"""Leg imbalance of a cell, from the netlist extracted from its layout.

    python3 benches/legs.py CELL [--netlist FILE] [--cells DIR]

For each symmetry pair of nets that cells/CELL.toml declares ([symmetry] nets, crossed, and the
nets of each local pair), the figure is the difference of the two nets' capacitances over their
mean. The netlist is $SIGNOFF_NETLIST unless --netlist names one, and it is read in the form that
signoff writes: kit devices as X lines, wiring capacitors as Cw lines, and the R lines of its ties,
wires and floating nodes. A net's capacitance is the sum of the Cw capacitors with one end on it
and the other end on any other node, ground and the substrate included, so a capacitor between
two nets counts on both. A capacitor whose ends lie on the same net (two pieces of one net in an
rc netlist, or two names that an Rtie, Rlabel or Rw line joins) counts nothing, since it takes no
charge from outside the net. Devices carry no wiring capacitance here and are not counted.

Each pair prints both legs in fF and its difference in %, and the largest last as imbalance_pct.
A line of the netlist of any other form, a missing or garbled description, a pair that is not two
nets, and a declared net absent from the netlist or without capacitance, all fail.
"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# SPICE scale suffixes on resistor values, such as 1m
SUFFIXED = re.compile(rf"{NUMBER}(?:meg|[tgkmunpf])?", re.I)
# R lines that signoff writes, by name
RESISTORS = re.compile(r"R(w|tie|label|float|substrate)\d*$")
JOINING = {"w", "tie", "label"}
NAME = re.compile(r"[A-Za-z_]\w*")


class Refused(Exception):
    pass


def pairs_of(description, cell):
    """The symmetry pairs of nets, each once, in the order first declared."""
    try:
        text = description.read_text()
    except OSError as error:
        raise Refused(f"cannot read the description {description}: {error.strerror}")
    except UnicodeDecodeError:
        raise Refused(f"the description {description} is not text")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"{description} is not valid TOML: {error}")
    if table.get("name") != cell:
        raise Refused(f"{description} describes {table.get('name')!r}, not {cell}")
    symmetry = table.get("symmetry", {})
    if not isinstance(symmetry, dict):
        raise Refused(f"{description}: symmetry is not a table")
    declared = []
    for key in ("nets", "crossed"):
        declared += [(f"symmetry.{key}", pair) for pair in listed(description, f"symmetry.{key}", symmetry.get(key, []))]
    for number, local in enumerate(listed(description, "symmetry.local", symmetry.get("local", []))):
        if not isinstance(local, dict):
            raise Refused(f"{description}: symmetry.local[{number}] is not a table")
        where = f"symmetry.local[{number}].nets"
        declared += [(where, pair) for pair in listed(description, where, local.get("nets", []))]
    pairs, seen = [], set()
    for where, pair in declared:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)):
            raise Refused(f"{description}: {where} holds {pair!r}, which is not a pair of net names")
        if pair[0].lower() == pair[1].lower():
            raise Refused(f"{description}: {where} pairs {pair[0]} with itself")
        key = frozenset(net.lower() for net in pair)
        if key not in seen:
            seen.add(key)
            pairs.append(tuple(pair))
    if not pairs:
        raise Refused(f"{description} declares no symmetry pair of nets")
    return pairs


def listed(description, where, value):
    if not isinstance(value, list):
        raise Refused(f"{description}: {where} is not a list")
    return value


class Joined:
    """Nodes that are one net, found through union by name."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.nodes = set(ports)
        self.capacitors = []
        self.joined = Joined()
        self.elements = set()


def read_netlist(path):
    """{lower-case name: Subcircuit} of a netlist in signoff's extracted form."""
    try:
        text = path.read_text()
    except OSError as error:
        raise Refused(f"cannot read the netlist {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise Refused(f"the netlist {path} is not text")
    found, current = {}, None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise Refused(f"{where}: a .subckt inside {current.name}")
            if len(words) < 2:
                raise Refused(f"{where}: a .subckt without a name")
            if words[1].lower() in found:
                raise Refused(f"{where}: {words[1]} is defined twice")
            current = Subcircuit(words[1], [word.lower() for word in words[2:]])
        elif first == ".ends":
            if current is None or len(words) > 2 or len(words) == 2 and words[1].lower() != current.name.lower():
                raise Refused(f"{where}: cannot read '{line.strip()}'")
            found[current.name.lower()] = current
            current = None
        elif first == ".global":
            continue
        elif current is None:
            raise Refused(f"{where}: cannot read '{line.strip()[:80]}' outside a subcircuit")
        else:
            element(current, words, where, line)
    if current is not None:
        raise Refused(f"{path}: {current.name} has no .ends")
    return found


def element(part, words, where, line):
    name = words[0]
    if name.lower() in part.elements:
        raise Refused(f"{where}: {name} is named twice in {part.name}")
    part.elements.add(name.lower())
    if re.fullmatch(r"Cw\d+", name):
        if len(words) != 4 or not re.fullmatch(NUMBER, words[3]):
            raise Refused(f"{where}: cannot read the capacitor '{line.strip()[:80]}'")
        farads = float(words[3])
        if not 0 < farads < 1e-9:
            raise Refused(f"{where}: the capacitor {name} holds {words[3]} F")
        a, b = words[1].lower(), words[2].lower()
        part.nodes |= {a, b}
        part.capacitors.append((a, b, farads))
    elif resistor := RESISTORS.fullmatch(name):
        if len(words) != 4 or not SUFFIXED.fullmatch(words[3]):
            raise Refused(f"{where}: cannot read the resistor '{line.strip()[:80]}'")
        a, b = words[1].lower(), words[2].lower()
        part.nodes |= {a, b}
        if resistor[1] in JOINING:
            part.joined.join(a, b)
    elif name[0] in "Xx":
        # nodes, model, then key=value only
        start = next((n for n, word in enumerate(words) if "=" in word), len(words))
        plain, settings = words[1:start], words[start:]
        if len(plain) < 3 or any(not re.fullmatch(r"[^=\s]+=[^=\s]+", word) for word in settings):
            raise Refused(f"{where}: cannot read the device '{line.strip()[:80]}'")
        part.nodes |= {word.lower() for word in plain[:-1]}
    else:
        raise Refused(f"{where}: cannot read '{line.strip()[:80]}'")


def capacitances(part):
    """{net: farads} over the nets of the subcircuit, pieces of an rc net folded into the net."""
    for node in part.nodes:
        base = node.split("__")[0]
        if base != node and base in part.nodes:
            part.joined.join(node, base)
    if "gnd" in part.nodes:
        part.joined.join("gnd", "0")
    totals = {}
    for a, b, farads in part.capacitors:
        net_a, net_b = part.joined.find(a), part.joined.find(b)
        if net_a == net_b:
            continue
        for net in (net_a, net_b):
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def imbalance(cell, netlist, description):
    """[(first net, second net, its fF, the other's fF, %)] of each pair, as declared."""
    pairs = pairs_of(description, cell)
    subcircuits = read_netlist(netlist)
    part = subcircuits.get(cell.lower())
    if part is None:
        raise Refused(f"{netlist} holds no subcircuit {cell} (only {', '.join(sorted(subcircuits)) or 'none'})")
    totals = capacitances(part)
    rows = []
    for pair in pairs:
        values = []
        for net in pair:
            node = net.lower()
            if node not in part.nodes:
                raise Refused(f"the net {net} of {description.name} is not in {cell} of {netlist}")
            farads = totals.get(part.joined.find(node), 0.0)
            if farads <= 0:
                raise Refused(f"the net {net} has no capacitance in {cell} of {netlist}")
            values.append(farads * 1e15)
        first, second = values
        rows.append((*pair, first, second, abs(first - second) / ((first + second) / 2) * 100))
    return rows


def report(cell, netlist, rows):
    lines = [f"* leg imbalance of {cell} from {netlist}"]
    printed = set()

    def value(name, number, digits):
        if not NAME.fullmatch(name) or name.lower() in printed:
            raise Refused(f"cannot print a figure named {name}")
        printed.add(name.lower())
        lines.append(f"{name} = {number:.{digits}f}")

    for first, second, first_ff, second_ff, percent in rows:
        for net, farads in ((first, first_ff), (second, second_ff)):
            if f"{net.lower()}_ff" not in printed:
                value(f"{net.lower()}_ff", farads, 4)
        value(f"{first.lower()}_{second.lower()}_pct", percent, 3)
    worst = max(rows, key=lambda row: row[4])
    lines.append(f"* largest: {worst[0]} and {worst[1]}")
    value("imbalance_pct", worst[4], 3)
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description="Leg imbalance of a cell's symmetry pairs of nets")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="the extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="the folder of the descriptions")
    options = parser.parse_args(arguments)
    netlist = options.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise Refused("no netlist: give --netlist or set SIGNOFF_NETLIST")
        rows = imbalance(options.cell, Path(netlist), Path(options.cells) / f"{options.cell}.toml")
        print(report(options.cell, netlist, rows))
    except Refused as error:
        print(f"legs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
