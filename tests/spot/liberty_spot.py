#!/usr/bin/env python3
# The far corner of the committed Liberty's grids, measured again by a deck of our own

import argparse
import bisect
import math
import os
import re
import shutil
import subprocess
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

LIBRARIES = ("odlay_tt_1p20V_25C.lib", "odlay_ss_1p08V_125C.lib")
SECTIONS = {"tt": ("mos_tt", "res_typ"), "ss": ("mos_ss", "res_wcs")}
KIT = "ihp-sg13g2"

SUPPLY, GROUND, BIAS = "VDD", "VSS", "VBN"
BIAS_CELL = "BIASREF"
FIXTURE_CURRENT = "10u"
INPUT_SWING = 0.3

DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
SLEW_TABLES = {"rise": "rise_transition", "fall": "fall_transition"}
POWER_TABLES = {"rise": "rise_power", "fall": "fall_power"}
# delay and slew tables index the input slew as input_net_transition, energy tables as
# input_transition_time, as the kit's Liberty does and as OpenSTA's report_power needs
SLEW_VARIABLE = "input_net_transition"
ENERGY_SLEW_VARIABLE = "input_transition_time"
LOAD_VARIABLE = "total_output_net_capacitance"

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
LEAD_NS = 0.2
SETTLE_NS = 5.0
STEP_NS = 0.001
BEFORE_NS = 0.1
SETTLED_NS = 0.5

# An output that moves less than half the 0.3 V input swing between its settled levels has not
# switched. CM2CMOS's Y moves rail to rail and passes this too.
SWITCHED_V = 0.15

TIME_SHARE, TIME_FLOOR = 0.05, 0.002
# Energy and leakage take 5 % as well, far inside a factor of 2. The 0.2 fJ floor only matters
# for an energy under 4 fJ.
ENERGY_SHARE, ENERGY_FLOOR = 0.05, 0.0002
LEAKAGE_SHARE, LEAKAGE_FLOOR = 0.05, 0.0

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
LOAD_UNIT = ["1", "pf"]
THRESHOLDS = {
    "input_threshold_pct_rise": 50,
    "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}

FAILED_RUN = ("error", "warning", "aborted", "fatal", "not found", "could not", "cannot", "transient op", "timestep too small")


class SpotError(Exception):
    pass


# Liberty

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def named(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def attribute(self, name, where):
        if name not in self.attributes:
            raise SpotError(f"{where}: no {name}")
        return self.attributes[name]

    def number(self, name, where):
        text = self.attribute(name, where)
        try:
            value = float(text)
        except ValueError:
            raise SpotError(f"{where}: {name} '{text}' is not a number") from None
        if not math.isfinite(value):
            raise SpotError(f"{where}: {name} '{text}' is not a number")
        return value


TOKEN = re.compile(r'\s+|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


def tokens_of(text, source):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"\\[ \t]*\n", " \n", text)
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise SpotError(f"{source}:{line}: unreadable text {text[position:position + 20]!r}")
        word = match.group(0)
        if not word.isspace():
            tokens.append((word, line))
        line += word.count("\n")
        position = match.end()
    return tokens


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def is_word(word):
    return word is not None and word not in ("(", ")", "{", "}", ":", ";", ",")


def parse_liberty(text, source="liberty"):
    """The library group of a Liberty file; any statement we cannot read raises SpotError."""
    tokens = tokens_of(text, source)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, tokens[-1][1] if tokens else 1)

    def fail(message):
        word, line = peek()
        raise SpotError(f"{source}:{line}: {message} at {word!r}")

    def take(expected=None):
        nonlocal position
        word, line = peek()
        if word is None or (expected is not None and word != expected):
            fail(f"expected {expected!r}" if expected else "unexpected end of file")
        position += 1
        return word, line

    def body(group):
        while True:
            word, line = peek()
            if word == "}":
                take("}")
                return
            if word is None:
                raise SpotError(f"{source}:{line}: the file ends inside {group.kind}")
            if not is_word(word) or word.startswith('"'):
                fail(f"cannot read a statement in {group.kind}")
            take()
            following, _ = peek()
            if following == ":":
                take(":")
                value, _ = take()
                if not is_word(value):
                    fail(f"no value for {word}")
                take(";")
                if word in group.attributes:
                    raise SpotError(f"{source}:{line}: {word} is set twice in {group.kind}")
                group.attributes[word] = unquote(value)
            elif following == "(":
                args = arguments()
                after, _ = peek()
                if after == "{":
                    take("{")
                    child = Group(word, args)
                    body(child)
                    group.groups.append(child)
                elif after == ";":
                    take(";")
                    group.complex.setdefault(word, []).append(args)
                else:
                    fail(f"expected '{{' or ';' after {word} (...)")
            else:
                fail(f"cannot read the statement {word}")

    def arguments():
        take("(")
        args = []
        while True:
            word, _ = peek()
            if word == ")":
                take(")")
                return args
            if args:
                take(",")
            value, _ = take()
            if not is_word(value):
                fail("expected a value")
            args.append(unquote(value))

    word, line = take()
    if word != "library":
        raise SpotError(f"{source}:{line}: the file does not start with a library group")
    library = Group("library", arguments())
    take("{")
    body(library)
    if position != len(tokens):
        fail("text after the library group")
    return library


def numbers(text, where):
    values = []
    for word in text.split(","):
        try:
            value = float(word)
        except ValueError:
            raise SpotError(f"{where}: '{word.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise SpotError(f"{where}: '{word.strip()}' is not a number")
        values.append(value)
    return values


@dataclass
class Table:
    slews: list
    loads: list
    values: list

    def corner(self):
        return self.slews[-1], self.loads[-1], self.values[-1][-1]


def read_table(group, templates, where):
    where = f"{where} {group.kind}"
    if len(group.args) != 1 or group.args[0] not in templates:
        raise SpotError(f"{where}: no template {' '.join(group.args)!r} in the library")
    template = templates[group.args[0]]
    first = template.attributes.get("variable_1")
    second = template.attributes.get("variable_2")
    slew = ENERGY_SLEW_VARIABLE if group.kind in POWER_TABLES.values() else SLEW_VARIABLE
    if (first, second) != (slew, LOAD_VARIABLE):
        raise SpotError(f"{where}: template {template.args[0]} indexes {first} and {second}, not {slew} and {LOAD_VARIABLE}")

    def index(name):
        found = group.complex.get(name) or template.complex.get(name)
        if not found or len(found) != 1 or len(found[0]) != 1:
            raise SpotError(f"{where}: no single {name}")
        return numbers(found[0][0], f"{where} {name}")

    slews, loads = index("index_1"), index("index_2")
    rows = group.complex.get("values")
    if not rows or len(rows) != 1:
        raise SpotError(f"{where}: no single values")
    values = [numbers(row, f"{where} values") for row in rows[0]]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        shape = "x".join(str(len(row)) for row in values)
        raise SpotError(f"{where}: values of {len(values)} rows ({shape}) for a {len(slews)}x{len(loads)} grid")
    return Table(slews, loads, values)


# functions

FUNCTION_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])")


def parse_function(text):
    """A Liberty function as nested tuples: ("pin", name), ("const", bit), ("not", x), (op, a, b)."""
    words = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise SpotError(f"function {text!r}: cannot read {text[position:].strip()!r}")
        words.append(match.group(1))
        position = match.end()
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        position += 1
        return words[position - 1]

    def either():
        tree = exclusive()
        while peek() in ("|", "+"):
            take()
            tree = ("or", tree, exclusive())
        return tree

    def exclusive():
        tree = both()
        while peek() == "^":
            take()
            tree = ("xor", tree, both())
        return tree

    def both():
        tree = unary()
        while True:
            if peek() in ("&", "*"):
                take()
            elif peek() is None or peek() in ("|", "+", "^", ")", "'"):
                return tree
            tree = ("and", tree, unary())

    def unary():
        word = peek()
        if word == "!":
            take()
            tree = ("not", unary())
        elif word == "(":
            take()
            tree = either()
            if peek() != ")":
                raise SpotError(f"function {text!r}: unbalanced parentheses")
            take()
        elif word in ("0", "1"):
            tree = ("const", take() == "1")
        elif word is not None and re.fullmatch(r"[A-Za-z_]\w*", word):
            tree = ("pin", take())
        else:
            raise SpotError(f"function {text!r}: unexpected {word!r}")
        while peek() == "'":
            take()
            tree = ("not", tree)
        return tree

    if not words:
        raise SpotError("an empty function")
    tree = either()
    if position != len(words):
        raise SpotError(f"function {text!r}: unexpected {words[position]!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise SpotError(f"the function reads {tree[1]}, which is no input pin of the cell")
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a and b, "or": a or b, "xor": a != b}[kind]


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(t) for t in tree[1:]))


# cells

@dataclass
class Pair:
    p: str
    n: str


def pin_values(pairs, code):
    values = {}
    for pair, bit in zip(pairs, code):
        values[pair.p], values[pair.n] = bit, not bit
    return values


def codes(count):
    return [tuple(bool(number >> (count - 1 - i) & 1) for i in range(count)) for number in range(1 << count)]


def when_of(pairs, code):
    return "&".join(f"{p.p}&!{p.n}" if bit else f"!{p.p}&{p.n}" for p, bit in zip(pairs, code))


def code_of_when(pairs, when):
    """The input code of a leakage state such as "AP&!AN", which must name each pair once as a 1 or a 0."""
    literals = {}
    for word in when.split("&"):
        word = word.strip()
        name = word.lstrip("!")
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or name in literals or len(word) - len(name) > 1:
            raise SpotError(f"when {when!r}: cannot read {word!r}")
        literals[name] = not word.startswith("!")
    code = []
    for pair in pairs:
        if pair.p not in literals or pair.n not in literals:
            raise SpotError(f"when {when!r} does not set {pair.p} and {pair.n}")
        bit = literals.pop(pair.p)
        if literals.pop(pair.n) == bit:
            raise SpotError(f"when {when!r} is no legal code of {pair.p}/{pair.n}")
        code.append(bit)
    if literals:
        raise SpotError(f"when {when!r} names {', '.join(sorted(literals))}, which are no input pairs")
    return tuple(code)


@dataclass
class Arc:
    pin: str
    related: str
    pair: int
    positive: bool
    tables: dict
    states: list
    rises_up: dict


@dataclass
class Plan:
    cell: str
    pairs: list
    outputs: list
    single: dict
    arc: Arc
    leakage: list


def input_pairs(cell):
    inputs = [p.args[0] for p in cell.named("pin") if p.attributes.get("direction") == "input"]
    return [Pair(name, name[:-1] + "N") for name in inputs if name.endswith("P") and name[:-1] + "N" in inputs]


def sensitising_states(tree, pairs, switching, related_is_p, where):
    """Codes of the other pairs (the switching pair's bit 0) under which the pin follows the switching
    pair, and whether it rises with the related pin (a positive arc)."""
    states = []
    senses = set()
    for code in codes(len(pairs)):
        if code[switching]:
            continue
        high = code[:switching] + (True,) + code[switching + 1:]
        low_value = evaluate(tree, pin_values(pairs, code))
        high_value = evaluate(tree, pin_values(pairs, high))
        if low_value != high_value:
            states.append(code)
            senses.add(high_value == related_is_p)
    if not states:
        raise SpotError(f"{where}: the function does not depend on the related pin")
    if len(senses) != 1:
        raise SpotError(f"{where}: the function is not unate in the related pin")
    return states, senses.pop()


def plan_cell(cell, templates, where):
    name = cell.args[0]
    where = f"{where} {name}"
    pairs = input_pairs(cell)
    outputs = [p for p in cell.named("pin") if p.attributes.get("direction") == "output"]
    if not outputs:
        return None
    if not pairs:
        raise SpotError(f"{where}: outputs but no input pairs")
    output_names = [p.args[0] for p in outputs]
    single = {n: not ((n.endswith("P") and n[:-1] + "N" in output_names) or (n.endswith("N") and n[:-1] + "P" in output_names)) for n in output_names}

    # every arc a function implies, with its tables
    chosen = None
    for pin in outputs:
        pin_name = pin.args[0]
        here = f"{where} pin {pin_name}"
        tree = parse_function(pin.attribute("function", here))
        timings = {t.attributes.get("related_pin"): t for t in pin.named("timing")}
        powers = {p.attributes.get("related_pin"): p for p in pin.named("internal_power")}
        if len(timings) != len(pin.named("timing")) or len(powers) != len(pin.named("internal_power")):
            raise SpotError(f"{here}: two timing or internal_power groups share a related pin, or one has none")
        for index, pair in enumerate(pairs):
            if not ({pair.p, pair.n} & pins_of(tree)):
                continue
            related = [r for r in (pair.p, pair.n) if r in timings]
            if len(related) != 1:
                raise SpotError(f"{here}: the function reads {pair.p}/{pair.n} but {len(related)} timing arcs come from them")
            related = related[0]
            if related not in powers:
                raise SpotError(f"{here}: no internal_power from {related}")
            states, positive = sensitising_states(tree, pairs, index, related == pair.p, f"{here} from {related}")
            sense = timings[related].attribute("timing_sense", f"{here} from {related}")
            if sense != ("positive_unate" if positive else "negative_unate"):
                raise SpotError(f"{here} from {related}: timing_sense {sense} disagrees with the function")
            tables = {}
            for kind in (*DELAY_TABLES.values(), *SLEW_TABLES.values()):
                found = timings[related].named(kind)
                if len(found) != 1:
                    raise SpotError(f"{here} from {related}: {len(found)} {kind} tables")
                tables[kind] = read_table(found[0], templates, f"{here} from {related}")
            for kind in POWER_TABLES.values():
                found = powers[related].named(kind)
                if len(found) != 1:
                    raise SpotError(f"{here} from {related}: {len(found)} {kind} tables")
                tables[kind] = read_table(found[0], templates, f"{here} from {related}")
            if len({(t.slews[-1], t.loads[-1]) for t in tables.values()}) != 1:
                raise SpotError(f"{here} from {related}: the tables end at different grid points")
            rises_up = {}
            for state in states:
                up = state[:index] + (True,) + state[index + 1:]
                rises_up[state] = evaluate(tree, pin_values(pairs, up))
            if chosen is None:
                chosen = Arc(pin_name, related, index, positive, tables, states, rises_up)
        for related in timings:
            if related not in {r for pair in pairs for r in (pair.p, pair.n)}:
                raise SpotError(f"{here}: a timing arc from {related}, which is no input pair")
    if chosen is None:
        raise SpotError(f"{where}: outputs but no timing arc")

    leakage = []
    seen = set()
    for group in cell.named("leakage_power"):
        when = group.attribute("when", f"{where} leakage_power")
        code = code_of_when(pairs, when)
        if code in seen:
            raise SpotError(f"{where}: two leakage states of the code {when_of(pairs, code)}")
        seen.add(code)
        leakage.append((code, group.number("value", f"{where} leakage_power {when}")))
    missing = [when_of(pairs, c) for c in codes(len(pairs)) if c not in seen]
    if missing:
        raise SpotError(f"{where}: no leakage state {', '.join(missing)}")
    return Plan(name, pairs, output_names, single, chosen, sorted(leakage))


@dataclass
class Corner:
    name: str
    mos: str
    res: str
    vdd: float
    temperature: float


def corner_of(library, source):
    name = library.args[0] if library.args else ""
    match = re.fullmatch(r"odlay_(\w+?)_(\d+)p(\d+)V_(-?\d+)C", name)
    if not match or match.group(1) not in SECTIONS:
        raise SpotError(f"{source}: library {name!r} names no corner of {', '.join(SECTIONS)}")
    vdd = library.number("nom_voltage", source)
    temperature = library.number("nom_temperature", source)
    named = float(f"{match.group(2)}.{match.group(3)}"), float(match.group(4))
    if abs(vdd - named[0]) > 1e-9 or abs(temperature - named[1]) > 1e-9:
        raise SpotError(f"{source}: nom_voltage {vdd} and nom_temperature {temperature} disagree with the name {name}")
    mos, res = SECTIONS[match.group(1)]
    return Corner(match.group(1), mos, res, vdd, temperature)


def read_library(path):
    """The corner of a Liberty file and the plans of its cells with arcs."""
    if not path.is_file():
        raise SpotError(f"{path}: no such file")
    library = parse_liberty(path.read_text(), str(path))
    corner = corner_of(library, str(path))

    # units and thresholds the measurement assumes
    for name, unit in UNITS.items():
        if library.attributes.get(name) != unit:
            raise SpotError(f"{path}: {name} is {library.attributes.get(name)!r}, not {unit!r}")
    if library.complex.get("capacitive_load_unit") != [LOAD_UNIT]:
        raise SpotError(f"{path}: capacitive_load_unit is not ({', '.join(LOAD_UNIT)})")
    for name, share in THRESHOLDS.items():
        if library.number(name, str(path)) != share:
            raise SpotError(f"{path}: {name} is {library.attributes[name]}, not {share}")

    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.named(kind):
            templates[group.args[0]] = group
    plans = []
    for cell in library.named("cell"):
        plan = plan_cell(cell, templates, f"{path.name} cell")
        if plan:
            plans.append(plan)
    if not plans:
        raise SpotError(f"{path}: no cell with timing arcs")
    return corner, plans


# netlists and decks

def subckt_ports(path, name):
    if not path.is_file():
        raise SpotError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SpotError(f"{path}: no .subckt {name}")


def fixture(bias_ports, bias="bias"):
    nodes = {"IREF": "iref", BIAS: bias, SUPPLY: "fixture", GROUND: "0"}
    if set(bias_ports) != set(nodes):
        raise SpotError(f"{BIAS_CELL} has the ports {' '.join(bias_ports)}, not {' '.join(nodes)}")
    return f"xbias {' '.join(nodes[p] for p in bias_ports)} {BIAS_CELL}\nibias fixture iref {FIXTURE_CURRENT}\n"


def held_fixture(bias_ports):
    """The bias reference on a node of its own, copied onto the cell's VBN by a buffer, so that an
    edge's kick through the tails' gates does not reach it."""
    return fixture(bias_ports, "biasset") + "ebias bias 0 biasset 0 1\n"


def instance(plan, ports):
    legs = {pin for pair in plan.pairs for pin in (pair.p, pair.n)}
    nodes = []
    for port in ports:
        if port == SUPPLY:
            nodes.append("cell")
        elif port == GROUND:
            nodes.append("0")
        elif port == BIAS:
            nodes.append("bias")
        elif port in legs or port in plan.outputs:
            nodes.append(port)
        else:
            raise SpotError(f"{plan.cell}: port {port} is no pin of the Liberty cell")
    missing = sorted((legs | set(plan.outputs) | {SUPPLY, GROUND, BIAS}) - set(ports))
    if missing:
        raise SpotError(f"{plan.cell}: the netlist has no port {', '.join(missing)}")
    return f"xdut {' '.join(nodes)} {plan.cell}\n"


def head(title, corner, models, netlists):
    text = f"{title}\n"
    text += f".lib {models / 'cornerMOSlv.lib'} {corner.mos}\n.lib {models / 'cornerRES.lib'} {corner.res}\n.temp {corner.temperature:g}\n"
    for netlist in netlists:
        text += f".include {netlist}\n"
    text += f"vfixture fixture 0 {corner.vdd:g}\nvcell cell 0 {corner.vdd:g}\n"
    return text


def level(corner, bit):
    return corner.vdd if bit else corner.vdd - INPUT_SWING


def timeline(slew_ns):
    """Ramp, up edge start, down edge start and end of a run, ns."""
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    up = LEAD_NS
    down = up + ramp + SETTLE_NS
    return ramp, up, down, down + ramp + SETTLE_NS


def edge_deck(plan, corner, state, slew_ns, load_pf, models, netlists, cell_ports, bias_ports):
    ramp, up, down, end = timeline(slew_ns)
    text = head(f"spot {plan.cell} edges at {corner.name}", corner, models, netlists)
    text += held_fixture(bias_ports)
    switching = plan.pairs[plan.arc.pair]
    for index, (pair, bit) in enumerate(zip(plan.pairs, state)):
        if index != plan.arc.pair:
            text += f"v{pair.p} {pair.p} 0 {level(corner, bit):g}\nv{pair.n} {pair.n} 0 {level(corner, not bit):g}\n"
    low, high = level(corner, False), level(corner, True)
    for pin, first, second in ((switching.p, low, high), (switching.n, high, low)):
        points = [(0, first), (up, first), (up + ramp, second), (down, second), (down + ramp, first)]
        text += f"v{pin} {pin} 0 pwl(" + " ".join(f"{t:.6g}n {v:g}" for t, v in points) + ")\n"
    text += instance(plan, cell_ports)
    for output in plan.outputs:
        text += f"cload{output} {output} 0 {load_pf:g}p\n"
    vectors = " ".join(f"v({o})" for o in plan.outputs)
    text += f".control\nset num_threads=1\nset filetype=ascii\ntran {STEP_NS:g}n {end + 0.05:.6g}n 0 {STEP_NS:g}n\n"
    text += f"write spot.raw {vectors} i(vcell)\n.endc\n.end\n"
    return text


def leakage_deck(plan, corner, code, models, netlists, cell_ports, bias_ports):
    text = head(f"spot {plan.cell} leakage at {corner.name}", corner, models, netlists)
    text += fixture(bias_ports)
    for pair, bit in zip(plan.pairs, code):
        text += f"v{pair.p} {pair.p} 0 {level(corner, bit):g}\nv{pair.n} {pair.n} 0 {level(corner, not bit):g}\n"
    text += instance(plan, cell_ports)
    text += ".control\nset num_threads=1\nop\nprint i(vcell)\n.endc\n.end\n"
    return text


# ngspice

def failed_lines(log):
    return [line.strip() for line in log.splitlines() if any(p in line.lower() for p in FAILED_RUN)]


def ngspice(folder, deck, spiceinit):
    """Runs a deck in a fresh folder and returns ngspice's exit status and output."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "spot.sp").write_text(deck)
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK=KIT)
    done = subprocess.run(["ngspice", "-b", "spot.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "spot.log").write_text(log)
    return done.returncode, log


def read_raw(path):
    """{vector: [values]} of an ASCII rawfile of one real plot."""
    if not path.is_file():
        raise SpotError(f"{path}: no such file")
    text = path.read_text()
    header, marker, values = text.partition("\nValues:\n")
    if not marker:
        raise SpotError(f"{path}: no Values section")
    lines = header.splitlines()
    fields = {}
    names = []
    reading = False
    for line in lines:
        if reading and line.startswith("\t"):
            words = line.split()
            if len(words) < 2 or words[0] != str(len(names)):
                raise SpotError(f"{path}: cannot read the variable line {line.strip()!r}")
            names.append(words[1].lower())
            continue
        reading = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            reading = True
    if fields.get("Flags") != "real":
        raise SpotError(f"{path}: flags {fields.get('Flags')!r}, not real")
    try:
        count, points = int(fields.get("No. Variables", "")), int(fields.get("No. Points", ""))
    except ValueError:
        raise SpotError(f"{path}: no count of variables or points") from None
    if count != len(names) or not names or names[0] != "time" or points < 2:
        raise SpotError(f"{path}: {len(names)} variables listed for {count}, or no time")
    words = values.split()
    if len(words) != points * (count + 1):
        raise SpotError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    columns = {name: [] for name in names}
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise SpotError(f"{path}: point {point} is numbered {row[0]}")
        for name, word in zip(names, row[1:]):
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SpotError(f"{path}: point {point} of {name} is {word}")
            columns[name].append(value)
    if any(b < a for a, b in zip(columns["time"], columns["time"][1:])):
        raise SpotError(f"{path}: time runs backwards")
    return columns


def printed_current(log):
    found = re.findall(r"^i\(vcell\)\s*=\s*(\S+)\s*$", log, flags=re.M | re.I)
    if len(found) != 1:
        raise SpotError(f"i(vcell) is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SpotError(f"i(vcell) is {found[0]}")
    return value


# measurement

class Wave:
    def __init__(self, times, values, name):
        self.times, self.values, self.name = times, values, name

    def at(self, t):
        times = self.times
        if not times[0] <= t <= times[-1]:
            raise SpotError(f"{self.name}: {t:.4g} s is outside the run")
        i = min(max(bisect.bisect_right(times, t), 1), len(times) - 1)
        t0, t1 = times[i - 1], times[i]
        v0, v1 = self.values[i - 1], self.values[i]
        return v1 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    def integral(self, start, end):
        if not end > start:
            raise SpotError(f"{self.name}: an empty window")
        first = bisect.bisect_right(self.times, start)
        last = bisect.bisect_left(self.times, end)
        points = [(start, self.at(start))] + list(zip(self.times[first:last], self.values[first:last])) + [(end, self.at(end))]
        return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))

    def mean(self, start, end):
        return self.integral(start, end) / (end - start)

    def crossing(self, level, rising, start, end):
        """The first time in [start, end] at which the wave passes `level` going the given way."""
        first = max(bisect.bisect_left(self.times, start), 1)
        for i in range(first, len(self.times)):
            t0, t1 = self.times[i - 1], self.times[i]
            if t0 > end:
                break
            v0, v1 = self.values[i - 1], self.values[i]
            if (v0 < level <= v1) if rising else (v0 > level >= v1):
                t = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
                if start <= t <= end:
                    return t
        way = "rise" if rising else "fall"
        raise SpotError(f"{self.name} does not {way} through {level:.4f} V between {start * 1e9:.3f} and {end * 1e9:.3f} ns")


def settled(wave, start, end):
    return wave.mean(start - BEFORE_NS * 1e-9, start), wave.mean(end - SETTLED_NS * 1e-9, end)


def measure_timing(wave, rises, single, vdd, start, ramp, end):
    """Delay and 20 to 80 % slew of one output edge, s, from the input's 50 % point."""
    before, after = settled(wave, start, end)
    moved = after - before if rises else before - after
    if not moved > SWITCHED_V:
        way = "rise" if rises else "fall"
        raise SpotError(f"{wave.name} should {way} but goes from {before:.4f} to {after:.4f} V")
    low, high = (0.0, vdd) if single else (min(before, after), max(before, after))

    def at(share):
        return wave.crossing(low + share * (high - low), rises, start, end)

    delay = at(0.5) - (start + ramp / 2)
    early, late = (at(SLEW_LOW), at(SLEW_HIGH)) if rises else (at(SLEW_HIGH), at(SLEW_LOW))
    if not late > early:
        raise SpotError(f"{wave.name} passes its slew levels out of order")
    return delay, late - early


def measure_energy(supply, outputs, vdd, load, start, end):
    """Energy of one transition from the cell's supply current, J, less its settled static power
    and the CV^2 of each output that rises, and the count of outputs that switch."""
    # The static power is the settled level after the edge, so that the figure does not grow with
    # the window. CM2CMOS draws about 10 % less in one state than in the other, and the level
    # before the edge would move its energy by some 2 fJ.
    power = Wave(supply.times, [-i * vdd for i in supply.values], "cell power")
    static = power.mean(end - SETTLED_NS * 1e-9, end)
    drawn = power.integral(start, end) - static * (end - start)
    switched = 0
    for wave in outputs:
        before, after = settled(wave, start, end)
        if abs(after - before) > SWITCHED_V:
            switched += 1
        if after - before > SWITCHED_V:
            drawn -= load * vdd * vdd
    return drawn, switched


def measure_run(columns, plan, state, corner, slew_ns, load_pf):
    """{"rise"/"fall": (delay ns, slew ns, energy share pJ)} of the arc's pin in one up and down run."""
    ramp, up, down, end = timeline(slew_ns)
    waves = {}
    for output in plan.outputs:
        key = f"v({output.lower()})"
        if key not in columns:
            raise SpotError(f"no vector {key}")
        waves[output] = Wave(columns["time"], columns[key], output)
    if "i(vcell)" not in columns:
        raise SpotError("no vector i(vcell)")
    supply = Wave(columns["time"], columns["i(vcell)"], "i(vcell)")

    found = {}
    pin = plan.arc.pin
    for start, stop, rising_input in ((up, down, True), (down, end, False)):
        rises = plan.arc.rises_up[state] == rising_input
        delay, slew = measure_timing(waves[pin], rises, plan.single[pin], corner.vdd, start * 1e-9, ramp * 1e-9, stop * 1e-9)
        energy, switched = measure_energy(supply, list(waves.values()), corner.vdd, load_pf * 1e-12, start * 1e-9, stop * 1e-9)
        edge = "rise" if rises else "fall"
        found[edge] = (delay * 1e9, slew * 1e9, energy * 1e12 / switched)
    return found


def slowest(delays):
    """Index of the greatest delay, the first of equal ones."""
    if not delays or any(not math.isfinite(d) for d in delays):
        raise SpotError("no delay to choose the slowest side state from")
    best = 0
    for index, delay in enumerate(delays):
        if delay > delays[best]:
            best = index
    return best


# comparison

@dataclass
class Item:
    corner: str
    cell: str
    what: str
    unit: str
    liberty: float
    spot: float
    share: float
    floor: float

    def limit(self):
        return max(self.share * abs(self.liberty), self.floor)

    def passes(self):
        return math.isfinite(self.spot) and abs(self.spot - self.liberty) <= self.limit()

    def line(self):
        if not math.isfinite(self.spot):
            return f"{self.corner} {self.cell} {self.what}: liberty {self.liberty:.6g} {self.unit}, spot none, FAIL"
        off = self.spot - self.liberty
        verdict = "pass" if self.passes() else "FAIL"
        return (f"{self.corner} {self.cell} {self.what}: liberty {self.liberty:.6g} {self.unit}, spot {self.spot:.6g} {self.unit}, "
                f"off {off:+.3g} {self.unit} (limit {self.limit():.3g}), {verdict}")


def side_state(plan, state):
    others = [f"{p.p}={int(b)}" for i, (p, b) in enumerate(zip(plan.pairs, state)) if i != plan.arc.pair]
    return f" with {' '.join(others)}" if others else ""


def timing_items(corner, plan, runs):
    """Items of the arc's tables from the runs of its side states, {state: measure_run result}, or
    items with no measurement when `runs` is None."""
    arc = plan.arc
    slew_ns, load_pf, _ = arc.tables[DELAY_TABLES["rise"]].corner()
    point = f"at {slew_ns:g} ns, {load_pf:g} pF"
    items = []
    for edge in ("rise", "fall"):
        if runs is None:
            best, side = (math.nan,) * 3, ""
        else:
            states = list(runs)
            index = slowest([runs[s][edge][0] for s in states])
            best, side = runs[states[index]][edge], side_state(plan, states[index])
        for kind, value, unit, share, floor in (
            (DELAY_TABLES[edge], best[0], "ns", TIME_SHARE, TIME_FLOOR),
            (SLEW_TABLES[edge], best[1], "ns", TIME_SHARE, TIME_FLOOR),
            (POWER_TABLES[edge], best[2], "pJ", ENERGY_SHARE, ENERGY_FLOOR),
        ):
            liberty = arc.tables[kind].corner()[2]
            items.append(Item(corner.name, plan.cell, f"{arc.pin} from {arc.related} {kind} {point}{side}", unit, liberty, value, share, floor))
    return items


# the run

@dataclass
class Job:
    corner: Corner
    plan: Plan
    kind: str
    code: tuple
    folder: Path
    deck: str


def cell_jobs(corner, plan, extracted, models, out):
    bias_netlist = extracted / f"{BIAS_CELL}.spice"
    bias_ports = subckt_ports(bias_netlist, BIAS_CELL)
    netlist = extracted / f"{plan.cell}.spice"
    ports = subckt_ports(netlist, plan.cell)
    netlists = [netlist.resolve(), bias_netlist.resolve()]
    slew_ns, load_pf, _ = plan.arc.tables[DELAY_TABLES["rise"]].corner()
    jobs = []
    for state in plan.arc.states:
        folder = out / corner.name / plan.cell / f"edges_{bits(state)}"
        jobs.append(Job(corner, plan, "edges", state, folder, edge_deck(plan, corner, state, slew_ns, load_pf, models, netlists, ports, bias_ports)))
    for code, _ in plan.leakage:
        folder = out / corner.name / plan.cell / f"leakage_{bits(code)}"
        jobs.append(Job(corner, plan, "leakage", code, folder, leakage_deck(plan, corner, code, models, netlists, ports, bias_ports)))
    return jobs


def bits(code):
    return "".join(str(int(b)) for b in code)


def run_job(job, spiceinit, simulate):
    status, log = simulate(job.folder, job.deck, spiceinit)
    failed = failed_lines(log)
    if status != 0 or failed:
        shown = " | ".join(failed[:3]) or "no message"
        raise SpotError(f"{job.folder / 'spot.log'}: ngspice failed (exit {status}): {shown}")
    if job.kind == "leakage":
        return -printed_current(log) * job.corner.vdd * 1e9
    slew_ns, load_pf, _ = job.plan.arc.tables[DELAY_TABLES["rise"]].corner()
    return measure_run(read_raw(job.folder / "spot.raw"), job.plan, job.code, job.corner, slew_ns, load_pf)


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpotError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    spiceinit = folder / ".spiceinit"
    for path in (spiceinit, folder / "models" / "cornerMOSlv.lib", folder / "models" / "cornerRES.lib"):
        if not path.is_file():
            raise SpotError(f"{path}: no such file")
    if shutil.which("ngspice") is None:
        raise SpotError("ngspice is not on the PATH")
    return folder / "models", spiceinit


def check(lib, extracted, out, jobs, simulate=ngspice, kit=kit_files, say=print):
    """Runs the whole check, prints an item a line and the verdict, and returns True only if every
    item passes and nothing failed to read or run."""
    failures = []
    corners = []
    for name in LIBRARIES:
        try:
            corners.append(read_library(lib / name))
        except SpotError as error:
            failures.append(str(error))
    names = {corner.name: {plan.cell for plan in plans} for corner, plans in corners}
    for corner, cells in names.items():
        for other, others in names.items():
            if cells - others:
                failures.append(f"{', '.join(sorted(cells - others))} has arcs at {corner} but not at {other}")
    try:
        models, spiceinit = kit()
    except SpotError as error:
        failures.append(str(error))
        corners = []

    # decks of every cell that has its netlists
    work = []
    planned = []
    for corner, plans in corners:
        for plan in plans:
            try:
                work.extend(cell_jobs(corner, plan, extracted, models, out))
                planned.append((corner, plan))
            except SpotError as error:
                failures.append(f"{corner.name} {plan.cell}: {error}")

    def attempt(job):
        try:
            return run_job(job, spiceinit, simulate), None
        except SpotError as error:
            return None, str(error)
        except Exception:
            return None, "crashed: " + traceback.format_exc().strip().splitlines()[-1]

    with ThreadPoolExecutor(max_workers=max(jobs, 1)) as pool:
        outcomes = list(pool.map(attempt, work))

    # items, with no measurement where a run failed
    items = []
    for corner, plan in planned:
        mine = [(job, value, error) for job, (value, error) in zip(work, outcomes) if job.corner is corner and job.plan is plan]
        failures.extend(f"{corner.name} {plan.cell} {job.kind} {bits(job.code)}: {error}" for job, _, error in mine if error)
        runs = {job.code: value for job, value, error in mine if job.kind == "edges" and not error}
        leaks = {job.code: value for job, value, error in mine if job.kind == "leakage" and not error}
        try:
            items.extend(timing_items(corner, plan, runs if len(runs) == len(plan.arc.states) else None))
        except SpotError as error:
            failures.append(f"{corner.name} {plan.cell}: {error}")
        for code, value in plan.leakage:
            items.append(Item(corner.name, plan.cell, f"leakage {when_of(plan.pairs, code)}", "nW", value, leaks.get(code, math.nan), LEAKAGE_SHARE, LEAKAGE_FLOOR))

    for item in items:
        say(item.line())
    for failure in failures:
        say(f"FAIL {failure}")
    bad = sum(not item.passes() for item in items)
    if failures or bad or not items:
        say(f"FAIL: {bad} of {len(items)} items outside their limits or not measured, {len(failures)} failures to read or run")
        return False
    say(f"pass: {len(items)} items within their limits")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the far corner of the Liberty tables again with a deck of our own.")
    parser.add_argument("--lib", type=Path, default=Path("lib"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/spot"))
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)
    try:
        passed = check(options.lib, options.extracted, options.out, options.jobs)
    except Exception:
        traceback.print_exc()
        print("FAIL: the check crashed")
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
