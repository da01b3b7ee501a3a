#!/usr/bin/env python3
# Datasheet of the row cells, with the kit's nearest cells beside them

import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/hand"))

import figures  # noqa: E402

WORK = ROOT / "build/datasheet"
DOCUMENT = ROOT / "doc/datasheet.md"
PLOTS = ROOT / "doc/datasheet"

CELLS = ["TAP", "FILL", "BIASREF", "DLY1", "CM42_COUT", "CM2CMOS"]
LOGIC_CELLS = ["DLY1", "CM42_COUT", "CM2CMOS"]

_TEMPLATE = tomllib.loads((ROOT / "tech/template.toml").read_text())["site"]
ROW = (_TEMPLATE["width"], _TEMPLATE["tracks"] * _TEMPLATE["track_pitch"])


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    temp: float
    vdd: float
    library: str
    kit_library: str


CORNERS = [
    Corner("tt", "mos_tt", "res_typ", 25, 1.2, "lib/odlay_tt_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    Corner("ss", "mos_ss", "res_wcs", 125, 1.08, "lib/odlay_ss_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"),
]

# One input slew (20 to 80 %) for the plots and the bench. It is a point of our
# Liberty's grid and lies inside the kit's first slew interval.
SLEW_NS = 0.05
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
INPUT_SWING = 0.3
LEAD_NS = 0.1
# the settling time that odlay characterise allows its slowest cell
SETTLE_NS = 3.0
STEP_PS = 2
LEAST_CML_MOVE = 0.1
LEAST_CMOS_SHARE = 0.8

# Our bench against the kit's Liberty for sg13g2_buf_1. The kit does not say
# which netlist its tables were characterised on, and ours is the schematic with
# no wiring, so we expect the bench to run a few per cent fast and allow 10 %.
# At the light load the two edges lie within 5 % of each other, so a second
# buf_1 runs at a grid point of the kit's tables where they lie 12 to 16 %
# apart, and there each edge must also lie nearer its own edge than the other.
KIT_TOLERANCE = 0.10
HEAVY_LOAD_PF = 0.108
HEAVY_SLEW_NS = 0.0966

# Our bench against our Liberty: the same netlists, bias and measurement, so
# only interpolation between the Liberty's loads separates the delays.
STATIC_TOLERANCE = 0.02
DELAY_TOLERANCE = 0.05

FAILURE_WORDS = ["error", "warning", "aborted", "fatal", "not found", "could not", "cannot", "transient op"]

SPEC_KINDS = {
    "swing_mv": "swing",
    "tail_err_pct": "tail",
    "delay_ps": "delay",
    "toggle_ghz": "toggle",
}

PORT_ROLES = {
    ("TAP", "VBN"): "bias line, passed through",
    ("FILL", "VBN"): "bias line, passed through",
    ("BIASREF", "IREF"): "reference current in, 10 uA",
    ("BIASREF", "VBN"): "tail bias out to the row's bias line",
    ("CM2CMOS", "Y"): "CMOS output, rail to rail, high when AP is high",
}
GENERIC_ROLES = {
    "VBN": "tail bias from the row's bias line",
    "VDD": "supply",
    "VSS": "ground",
}


class DatasheetError(Exception):
    pass


# small helpers

def worst(values, sense):
    """The worst of a figure's values: the greatest, the least, or the one farthest from zero."""
    if not values:
        raise DatasheetError("no values to choose from")
    if any(not math.isfinite(value) for value in values):
        raise DatasheetError(f"a value is not finite: {values}")
    if sense == "greatest":
        return max(values)
    if sense == "least":
        return min(values)
    if sense == "magnitude":
        return max(values, key=abs)
    raise DatasheetError(f"no sense {sense!r}")


def number_text(value, digits=3):
    """A figure rounded to significant digits; a missing or non-finite value is refused."""
    if value is None or not math.isfinite(value):
        raise DatasheetError(f"no figure to print: {value!r}")
    if value == 0:
        return "0"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    if places < 0:
        return f"{round(value, places):.0f}"
    return f"{value:.{places}f}"


def signed_text(value, digits=2):
    text = number_text(value, digits)
    return text if text.startswith("-") or text == "0" else f"+{text}"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def interpolate(points, values, at):
    """Linear interpolation on a rising list of points; no extrapolation."""
    if not points[0] <= at <= points[-1]:
        raise DatasheetError(f"{at} lies outside {points[0]} to {points[-1]}")
    for index in range(len(points) - 1):
        low, high = points[index], points[index + 1]
        if low <= at <= high:
            share = (at - low) / (high - low)
            return values[index] + share * (values[index + 1] - values[index])
    raise DatasheetError(f"points {points} do not rise")


def table_at(table, slew, load):
    rows = [interpolate(table.loads, row, load) for row in table.values]
    return interpolate(table.slews, rows, slew)


# sign-off figures

def spec_rows():
    rows = tomllib.loads((ROOT / "signoff/odlay.limits.toml").read_text())["spec"]
    found = {}
    for row in rows:
        match = re.fullmatch(r"(\w+)\.(\w+)", row["figure"])
        if row["cell"] in LOGIC_CELLS and match and match[2] in SPEC_KINDS:
            found[(row["cell"], SPEC_KINDS[match[2]])] = row
    return found


def read_spec(path):
    """{(cell, kind, corner): [values]} of every logic cell's figures at every corner."""
    try:
        values, _ = figures.load([path])
    except figures.InputError as error:
        raise DatasheetError(str(error)) from None
    rows = spec_rows()
    table = {}
    for cell in LOGIC_CELLS:
        for kind in SPEC_KINDS.values():
            row = rows.get((cell, kind))
            if row is None:
                continue
            for corner in CORNERS:
                found = values.get(corner.name, {}).get(row["figure"])
                if not found:
                    raise DatasheetError(f"{cell} at {corner.name}: {path} has no row {row['name']}")
                table[(cell, kind, corner.name)] = found
    return table, rows


def spec_netlists(path):
    with open(path, newline="") as stream:
        return sorted({line["netlist"] for line in csv.DictReader(stream)})


# Liberty

@dataclass
class Table:
    slews: list
    loads: list
    values: list


@dataclass
class Arc:
    related: str
    output: str
    rise: Table
    fall: Table


@dataclass
class LibertyCell:
    name: str
    area: float
    leakage_nw: float
    capacitance_ff: dict = field(default_factory=dict)
    max_load_ff: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokens(text):
    for match in TOKEN.finditer(text):
        word = match[0]
        if word.isspace() or word.startswith("/*") or word == "\\\n":
            continue
        yield word


def parse_group(words, position):
    """A Liberty group from its name on: (kind, args, attributes, groups), and the position after it."""
    kind = words[position]
    position, args = parse_args(words, position + 1)
    if words[position] != "{":
        raise DatasheetError(f"group {kind} has no body")
    position += 1
    attributes, groups = {}, []
    while words[position] != "}":
        name = words[position]
        if words[position + 1] == ":":
            attributes[name] = words[position + 2].strip('"')
            position += 3
            if words[position] == ";":
                position += 1
        elif words[position + 1] == "(":
            after, inner = parse_args(words, position + 1)
            if words[after] == "{":
                group, position = parse_group(words, position)
                groups.append(group)
            else:
                attributes[name] = inner
                position = after + 1 if words[after] == ";" else after
        else:
            raise DatasheetError(f"can't read Liberty near {' '.join(words[position:position + 6])}")
    return (kind, args, attributes, groups), position + 1


def parse_args(words, position):
    if words[position] != "(":
        raise DatasheetError(f"expected ( near {' '.join(words[position:position + 6])}")
    args = []
    position += 1
    while words[position] != ")":
        if words[position] != ",":
            args.append(words[position].strip('"'))
        position += 1
    return position + 1, args


def numbers(text):
    return [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]


def read_table(group):
    _, _, attributes, _ = group
    try:
        slews = numbers(attributes["index_1"][0])
        loads = numbers(attributes["index_2"][0])
        values = [numbers(row) for row in attributes["values"]]
    except (KeyError, IndexError, ValueError) as error:
        raise DatasheetError(f"can't read the table {group[1]}: {error}") from None
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise DatasheetError(f"table {group[1]} is not {len(slews)} by {len(loads)}")
    return Table(slews, loads, values)


def cell_block(text, name, path):
    start = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not start:
        raise DatasheetError(f"{path} has no cell {name}")
    depth = 0
    for index in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start.start():index + 1]
    raise DatasheetError(f"cell {name} in {path} has no end")


def leakage_scale(text, path):
    """nW per unit of the library's leakage power."""
    match = re.search(r'leakage_power_unit\s*:\s*"?1(pW|nW|uW|mW)"?', text)
    if not match:
        raise DatasheetError(f"{path} states no leakage power unit")
    return {"pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6}[match[1]]


def read_cell(path, name):
    """Area, leakage, pin capacitances and delay tables of one cell of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()
    scale = leakage_scale(text, path)
    if not re.search(r'capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)', text) or not re.search(r'time_unit\s*:\s*"1ns"', text):
        raise DatasheetError(f"{path} is not in ns and pF")
    words = list(tokens(cell_block(text, name, path)))
    (_, _, attributes, groups), _ = parse_group(words, 0)
    try:
        cell = LibertyCell(name, float(attributes["area"]), float(attributes["cell_leakage_power"]) * scale)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"cell {name} in {path}: no area or leakage ({error})") from None
    for kind, args, pin_attributes, pin_groups in groups:
        if kind != "pin":
            continue
        if "capacitance" in pin_attributes:
            cell.capacitance_ff[args[0]] = float(pin_attributes["capacitance"]) * 1e3
        if "max_capacitance" in pin_attributes:
            cell.max_load_ff[args[0]] = float(pin_attributes["max_capacitance"]) * 1e3
        for timing in (group for group in pin_groups if group[0] == "timing"):
            tables = {group[0]: read_table(group) for group in timing[3] if group[0] in ("cell_rise", "cell_fall")}
            if set(tables) != {"cell_rise", "cell_fall"}:
                raise DatasheetError(f"cell {name} in {path}: an arc to {args[0]} lacks cell_rise or cell_fall")
            cell.arcs.append(Arc(timing[2]["related_pin"], args[0], tables["cell_rise"], tables["cell_fall"]))
    return cell


def lef_area(path, name):
    text = Path(path).read_text()
    block = re.search(rf"(?ms)^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text)
    size = block and re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block[1])
    if not size:
        raise DatasheetError(f"{path} has no SIZE of {name}")
    return float(size[1]) * float(size[2])


def kit_device_count(path, name):
    block = re.search(rf"(?ims)^\.subckt {re.escape(name)}\s.*?^\.ends", Path(path).read_text())
    if not block:
        raise DatasheetError(f"{path} has no {name}")
    return sum(1 for line in block[0].splitlines()[1:-1] if line.strip() and line.lstrip()[0] in "xXmM")


# bench

@dataclass
class Bench:
    cell: str
    corner: Corner
    load_pf: float


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise DatasheetError(f"{kit}: no such folder")
    return kit


def header(bench, title):
    kit = kit_root()
    models = kit / "libs.tech/ngspice/models"
    lines = [
        f"* {title} of {bench.cell} at {bench.corner.name}",
        f".lib {models / 'cornerMOSlv.lib'} {bench.corner.mos}",
        f".lib {models / 'cornerRES.lib'} {bench.corner.res}",
        f".temp {bench.corner.temp}",
        f".include {ROOT / 'build/extracted/BIASREF.spice'}",
        f".include {ROOT / 'build/extracted' / (bench.cell + '.spice')}",
        f".include {kit / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
        ".option method=gear reltol=1e-4",
        f"vsupply VDD 0 {bench.corner.vdd}",
        f"vdut VDUT 0 {bench.corner.vdd}",
        f"vkit VKIT 0 {bench.corner.vdd}",
    ]
    return "\n".join(lines) + "\n"


def ramp_ns():
    return SLEW_NS / (SLEW_HIGH - SLEW_LOW)


def timeline():
    up = LEAD_NS
    down = up + ramp_ns() + SETTLE_NS
    return up, down, down + ramp_ns() + SETTLE_NS


def pwl(low, high):
    up, down, _ = timeline()
    ramp = ramp_ns()
    points = [(0, low), (up, low), (up + ramp, high), (down, high), (down + ramp, low)]
    return "PWL(" + " ".join(f"{when:.6g}n {level:.6g}" for when, level in points) + ")"


def cml_sources(name_p, name_n, corner, state=None):
    """A CML pair: a ramp up and down on the P side when state is None, else a static level."""
    low, high = corner.vdd - INPUT_SWING, corner.vdd
    if state is None:
        return f"vin_{name_p.lower()} {name_p} 0 {pwl(low, high)}\nvin_{name_n.lower()} {name_n} 0 {pwl(high, low)}\n"
    plus, minus = (high, low) if state else (low, high)
    return f"vin_{name_p.lower()} {name_p} 0 {plus:.6g}\nvin_{name_n.lower()} {name_n} 0 {minus:.6g}\n"


def cmos_source(name, corner, state=None):
    if state is None:
        return f"vin_{name.lower()} {name} 0 {pwl(0, corner.vdd)}\n"
    return f"vin_{name.lower()} {name} 0 {corner.vdd if state else 0:.6g}\n"


def bias(tag):
    return f"ibias_{tag} VDD iref_{tag} 10u\nxbias_{tag} iref_{tag} VBN_{tag} VDD 0 BIASREF\n"


def load(node, bench):
    return f"cload_{node.lower()} {node} 0 {bench.load_pf * 1e3:.6g}f\n"


# Each cell's circuit: ours on VDUT, the kit's on VKIT, inputs either ramping
# (edges) or held at one code (static). Majority side states: A keeps X1 high and
# X2 low, B the reverse, so X0 decides in both.
SIDE_STATES = {"a": (True, False), "b": (False, True)}


def circuit(bench, code):
    corner = bench.corner
    if bench.cell == "DLY1":
        state = None if code is None else code[0]
        text = bias("dut") + cml_sources("AP", "AN", corner, state)
        text += "xdut AP AN YP YN VBN_dut VDUT 0 DLY1\n" + load("YP", bench) + load("YN", bench)
        text += cmos_source("A", corner, state) + "xkit X A VKIT 0 sg13g2_buf_1\n" + load("X", bench)
        return text
    if bench.cell == "CM2CMOS":
        state = None if code is None else code[0]
        text = bias("dut") + cml_sources("AP", "AN", corner, state)
        text += "xdut AP AN Y VBN_dut VDUT 0 CM2CMOS\n" + load("Y", bench)
        text += cmos_source("A", corner, state) + "xkit X A VKIT 0 sg13g2_buf_1\n" + load("X", bench)
        return text
    if bench.cell == "CM42_COUT":
        text = ""
        sides = SIDE_STATES.items() if code is None else [("s", code[1:])]
        for tag, (one, two) in sides:
            first = None if code is None else code[0]
            text += bias(tag)
            text += cml_sources(f"X0P_{tag}", f"X0N_{tag}", corner, first)
            text += cml_sources(f"X1P_{tag}", f"X1N_{tag}", corner, one)
            text += cml_sources(f"X2P_{tag}", f"X2N_{tag}", corner, two)
            nets = " ".join(f"X{index}{side}_{tag}" for index in range(3) for side in "PN")
            text += f"xdut_{tag} {nets} CP_{tag} CN_{tag} VBN_{tag} VDUT 0 CM42_COUT\n"
            text += load(f"CP_{tag}", bench) + load(f"CN_{tag}", bench)
            text += cmos_source(f"A_{tag}", corner, first) + cmos_source(f"B_{tag}", corner, one)
            text += cmos_source(f"C_{tag}", corner, two)
            text += f"xnand_ab_{tag} AB_{tag} A_{tag} B_{tag} VKIT 0 sg13g2_nand2_1\n"
            text += f"xoai_{tag} ABC_{tag} A_{tag} B_{tag} C_{tag} VKIT 0 sg13g2_o21ai_1\n"
            text += f"xnand_y_{tag} Y_{tag} AB_{tag} ABC_{tag} VKIT 0 sg13g2_nand2_1\n"
            text += load(f"Y_{tag}", bench)
        return text
    raise DatasheetError(f"{bench.cell}: no bench")


def codes(bench):
    count = 3 if bench.cell == "CM42_COUT" else 1
    return [tuple(bool(number >> bit & 1) for bit in range(count)) for number in range(2 ** count)]


def static_deck(bench):
    all_codes = codes(bench)
    text = header(bench, "static power") + circuit(bench, all_codes[0])
    lines = [".control", "set num_threads=1"]
    sources = re.findall(r"(?m)^(vin_\S+) (\S+) 0 ", text)
    for index, code in enumerate(all_codes):
        replaced = circuit(bench, code)
        for name, _ in sources:
            level = re.search(rf"(?m)^{re.escape(name)} \S+ 0 (\S+)$", replaced)[1]
            lines.append(f"alter {name} dc={level}")
        lines += ["op", f"let dut_nw_{index} = -i(vdut) * {bench.corner.vdd} * 1e9",
                  f"let kit_nw_{index} = -i(vkit) * {bench.corner.vdd} * 1e9",
                  f"print dut_nw_{index}", f"print kit_nw_{index}"]
    return text + "\n".join(lines + [".endc", ".end", ""])


def probes(bench):
    """(name, input node, output node, kind of output) of each edge that the bench reads."""
    if bench.cell == "DLY1":
        return [("dut", "ap", "yp", "cml"), ("kit", "a", "x", "cmos"), ("heavy", "h", "z", "cmos")]
    if bench.cell == "CM2CMOS":
        return [("dut", "ap", "y", "cmos"), ("kit", "a", "x", "cmos")]
    return [(f"{side}_{tag}", f"{node_in}_{tag}", f"{node_out}_{tag}", kind)
            for tag in SIDE_STATES
            for side, node_in, node_out, kind in [("dut", "x0p", "cp", "cml"), ("kit", "a", "y", "cmos")]]


def edges_deck(bench):
    text = header(bench, "edges") + circuit(bench, None)
    if bench.cell == "DLY1":
        # buf_1 on the kit's own grid point, for the second check of the bench
        ramp = HEAVY_SLEW_NS / (SLEW_HIGH - SLEW_LOW)
        up, down, _ = timeline()
        points = [(0, 0), (up, 0), (up + ramp, bench.corner.vdd), (down, bench.corner.vdd), (down + ramp, 0)]
        text += "vin_h H 0 PWL(" + " ".join(f"{when:.6g}n {level:.6g}" for when, level in points) + ")\n"
        text += f"xheavy Z H VKIT 0 sg13g2_buf_1\ncload_z Z 0 {HEAVY_LOAD_PF * 1e3:.6g}f\n"
    nodes = sorted({node for _, node_in, node_out, _ in probes(bench) for node in (node_in, node_out)})
    end = timeline()[2] + 0.05
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {STEP_PS}p {end:.6g}n 0 {STEP_PS}p",
             "wrdata edges.txt " + " ".join(f"v({node})" for node in nodes), ".endc", ".end", ""]
    return text + "\n".join(lines)


def run_ngspice(bench, name, deck):
    folder = WORK / bench.corner.name / bench.cell
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    screen_log(output, bench.cell, bench.corner.name, folder / f"{name}.log", done.returncode)
    return output, folder


def screen_log(output, cell, corner, log, returncode=0):
    for line in output.splitlines():
        if any(word in line.lower() for word in FAILURE_WORDS):
            raise DatasheetError(f"{cell} at {corner}: ngspice printed {line.strip()!r}; see {log}")
    if returncode:
        raise DatasheetError(f"{cell} at {corner}: ngspice ended with {returncode}; see {log}")


def printed(output, name, cell, corner):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", output)
    if len(found) != 1:
        raise DatasheetError(f"{cell} at {corner}: ngspice printed {name} {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise DatasheetError(f"{cell} at {corner}: {name} is {found[0]}")
    return value


def read_waves(path, cell, corner):
    if not path.is_file():
        raise DatasheetError(f"{cell} at {corner}: no {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise DatasheetError(f"{cell} at {corner}: {path} has a short line")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    if "time" not in columns or len(columns["time"]) < 10:
        raise DatasheetError(f"{cell} at {corner}: {path} holds no waveform")
    return columns


def value_at(times, values, when):
    return interpolate(times, values, when) if times[0] <= when <= times[-1] else values[-1]


def crossing(times, values, level, rising, start, end):
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > end:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def edge_delays(waves, probe, corner, cell, slew_ns=SLEW_NS):
    """Rise and fall delay in ps from the input ramp's middle to the output's 50 % point."""
    _, node_in, node_out, kind = probe
    times = waves["time"]
    output = waves[f"v({node_out})"]
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW) * 1e-9
    up, down, end = (moment * 1e-9 for moment in timeline())
    delays = []
    for start, stop, rising in [(up, down, True), (down, end, False)]:
        before, after = value_at(times, output, start), value_at(times, output, stop)
        if kind == "cmos":
            level, least = corner.vdd / 2, LEAST_CMOS_SHARE * corner.vdd
        else:
            level, least = (before + after) / 2, LEAST_CML_MOVE
        moved = after - before if rising else before - after
        if moved < least:
            way = "rise" if rising else "fall"
            raise DatasheetError(f"{cell} at {corner.name}: {node_out} should {way} but goes from {before:.3f} to {after:.3f} V")
        when = crossing(times, output, level, rising, start, stop)
        if when is None:
            raise DatasheetError(f"{cell} at {corner.name}: {node_out} never crosses {level:.3f} V")
        delays.append((when - start - ramp / 2) * 1e12)
    return delays


@dataclass
class Measured:
    cell: str
    corner: str
    load_pf: float
    dut_delay_ps: list
    kit_delay_ps: list
    dut_static_nw: float
    kit_static_nw: float
    heavy_delay_ps: list = None


def measure(bench):
    cell, corner = bench.cell, bench.corner
    output, _ = run_ngspice(bench, "static", static_deck(bench))
    count = len(codes(bench))
    dut = [printed(output, f"dut_nw_{index}", cell, corner.name) for index in range(count)]
    kit = [printed(output, f"kit_nw_{index}", cell, corner.name) for index in range(count)]
    _, folder = run_ngspice(bench, "edges", edges_deck(bench))
    waves = read_waves(folder / "edges.txt", cell, corner.name)
    delays = {probe[0]: edge_delays(waves, probe, corner, cell) for probe in probes(bench) if probe[0] != "heavy"}
    heavy = None
    if cell == "DLY1":
        heavy = edge_delays(waves, ("heavy", "h", "z", "cmos"), corner, cell, HEAVY_SLEW_NS)
    return Measured(cell, corner.name, bench.load_pf, slowest_edges(delays, "dut"), slowest_edges(delays, "kit"),
                    sum(dut) / count, sum(kit) / count, heavy)


def slowest_edges(delays, side):
    """[rise, fall] of one side, each the greatest over its side states."""
    found = [value for name, value in delays.items() if name.split("_")[0] == side]
    if not found:
        raise DatasheetError(f"no delays of {side}")
    return [worst(list(edge), "greatest") for edge in zip(*found)]


# checks against second sources

def kit_check(measured, table_rise, table_fall, slew_ns, load_pf, nearer=False):
    """(Liberty rise, Liberty fall) at a point, failing when the bench's edges stray from them.

    With nearer, each bench edge must also lie nearer the Liberty's same edge than
    the other one, which a swapped pair of edges cannot.
    """
    expected = [table_at(table_rise, slew_ns, load_pf) * 1e3, table_at(table_fall, slew_ns, load_pf) * 1e3]
    where = f"sg13g2_buf_1 at {slew_ns * 1e3:g} ps and {load_pf * 1e3:.3g} fF"
    for index, edge in enumerate(("rise", "fall")):
        bench, liberty, other = measured[index], expected[index], expected[1 - index]
        if abs(bench / liberty - 1) > KIT_TOLERANCE:
            raise DatasheetError(f"{where}: bench {edge} {bench:.1f} ps against the kit's Liberty {liberty:.1f} ps, "
                                 f"more than {percent(KIT_TOLERANCE)} apart")
        if nearer and abs(bench - other) <= abs(bench - liberty):
            raise DatasheetError(f"{where}: bench {edge} {bench:.1f} ps lies nearer the Liberty's other edge, "
                                 f"{other:.1f} ps, than its own, {liberty:.1f} ps")
    return expected


def percent(share):
    return f"{share * 100:g} %"


def static_check(cell, corner, bench_nw, liberty_nw):
    if liberty_nw <= 0 or abs(bench_nw / liberty_nw - 1) > STATIC_TOLERANCE:
        raise DatasheetError(f"{cell} at {corner}: bench static power {bench_nw:.4g} nW against the Liberty's "
                             f"{liberty_nw:.4g} nW, more than {percent(STATIC_TOLERANCE)} apart")


def liberty_delays(cell, library, load_pf):
    """Rise and fall in ps of the bench's arc in the Liberty, at the bench's slew and load."""
    source, target = BENCH_ARCS[cell]
    arcs = [arc for arc in library.arcs if (arc.related, arc.output) == (source, target)]
    if len(arcs) != 1:
        raise DatasheetError(f"{cell}: the Liberty has {len(arcs)} arcs from {source} to {target}, not one")
    return [table_at(getattr(arcs[0], edge), SLEW_NS, load_pf) * 1e3 for edge in ("rise", "fall")]


def delay_check(cell, corner, bench, liberty):
    for edge, measured, expected in zip(("rise", "fall"), bench, liberty):
        if abs(measured / expected - 1) > DELAY_TOLERANCE:
            raise DatasheetError(f"{cell} at {corner}: bench {edge} {measured:.1f} ps against the Liberty's "
                                 f"{expected:.1f} ps, more than {percent(DELAY_TOLERANCE)} apart")


# plot

COLOURS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d68910", "#17a589"]


def ticks(low, high, count=5):
    span = high - low or abs(high) or 1.0
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    step = next(multiple * power for multiple in (1, 2, 2.5, 5, 10) if multiple * power >= raw)
    first = math.floor(low / step) * step
    last = math.ceil(high / step) * step
    values = []
    value = first
    while value <= last + step / 1e6:
        values.append(round(value, 10))
        value += step
    return values


def write_plot(path, title, panels, x_label, y_label):
    """An SVG of panels side by side on one y scale. Each panel is (title, [(label, colour, dashed, xs, ys)])."""
    if not panels or any(not series for _, series in panels):
        raise DatasheetError(f"{path}: nothing to plot")
    for _, series in panels:
        for label, _, _, xs, ys in series:
            if len(xs) != len(ys) or len(xs) < 2 or not all(map(math.isfinite, list(xs) + list(ys))):
                raise DatasheetError(f"{path}: series {label} is not a set of finite points")
    all_x = [x for _, series in panels for item in series for x in item[3]]
    all_y = [y for _, series in panels for item in series for y in item[4]]
    x_ticks, y_ticks = ticks(min(all_x), max(all_x)), ticks(min(all_y), max(all_y))
    width, panel_width, panel_height, left, top, gap = 820, 330, 260, 70, 50, 60
    legend = list(dict.fromkeys((item[0], item[1], item[2]) for _, series in panels for item in series))
    legend_rows = math.ceil(len(legend) / 3)
    height = top + panel_height + 60 + 20 * legend_rows + 10

    def x_of(value, panel):
        origin = left + panel * (panel_width + gap)
        return origin + (value - x_ticks[0]) / (x_ticks[-1] - x_ticks[0]) * panel_width

    def y_of(value):
        return top + panel_height - (value - y_ticks[0]) / (y_ticks[-1] - y_ticks[0]) * panel_height

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="12">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{width / 2}" y="20" text-anchor="middle" font-size="14">{escape(title)}</text>']
    for panel, (panel_title, series) in enumerate(panels):
        origin = left + panel * (panel_width + gap)
        parts.append(f'<text x="{origin + panel_width / 2}" y="{top - 8}" text-anchor="middle">{escape(panel_title)}</text>')
        for value in y_ticks:
            y = y_of(value)
            parts.append(f'<line x1="{origin}" y1="{y:.1f}" x2="{origin + panel_width}" y2="{y:.1f}" stroke="#dddddd"/>')
            parts.append(f'<text x="{origin - 6}" y="{y + 4:.1f}" text-anchor="end">{value:g}</text>')
        for value in x_ticks:
            x = x_of(value, panel)
            parts.append(f'<line x1="{x:.1f}" y1="{top}" x2="{x:.1f}" y2="{top + panel_height}" stroke="#eeeeee"/>')
            parts.append(f'<text x="{x:.1f}" y="{top + panel_height + 16}" text-anchor="middle">{value:g}</text>')
        parts.append(f'<rect x="{origin}" y="{top}" width="{panel_width}" height="{panel_height}" fill="none" stroke="black"/>')
        parts.append(f'<text x="{origin + panel_width / 2}" y="{top + panel_height + 34}" text-anchor="middle">{escape(x_label)}</text>')
        if panel == 0:
            middle = top + panel_height / 2
            parts.append(f'<text x="18" y="{middle}" text-anchor="middle" transform="rotate(-90 18 {middle})">{escape(y_label)}</text>')
        for label, colour, dashed, xs, ys in series:
            points = " ".join(f"{x_of(x, panel):.1f},{y_of(y):.1f}" for x, y in zip(xs, ys))
            dash = ' stroke-dasharray="6 4"' if dashed else ""
            parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"{dash}/>')
    for index, (label, colour, dashed) in enumerate(legend):
        x = left + (index % 3) * 250
        y = top + panel_height + 60 + 20 * (index // 3)
        dash = ' stroke-dasharray="6 4"' if dashed else ""
        parts.append(f'<line x1="{x}" y1="{y - 4}" x2="{x + 28}" y2="{y - 4}" stroke="{colour}" stroke-width="1.5"{dash}/>')
        parts.append(f'<text x="{x + 34}" y="{y}">{escape(label)}</text>')
    parts.append("</svg>")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(parts) + "\n")


def escape(text):
    return str(text).replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


def arc_name(arc):
    return f"{arc.related} to {arc.output}"


def plot_cell(cell, libraries):
    panels = []
    for corner in CORNERS:
        series = []
        arcs = libraries[corner.name][cell].arcs
        if not arcs:
            raise DatasheetError(f"{cell} at {corner.name}: the Liberty has no arc")
        for index, arc in enumerate(arcs):
            colour = COLOURS[index % len(COLOURS)]
            for edge, table, dashed in (("rise", arc.rise, False), ("fall", arc.fall, True)):
                if SLEW_NS not in table.slews:
                    raise DatasheetError(f"{cell} at {corner.name}: no slew of {SLEW_NS} ns in the Liberty")
                row = table.values[table.slews.index(SLEW_NS)]
                series.append((f"{arc_name(arc)}, {edge}", colour, dashed,
                               [load * 1e3 for load in table.loads], [value * 1e3 for value in row]))
        panels.append((f"{corner.name}, {corner.vdd} V, {corner.temp} C", series))
    path = PLOTS / f"{cell.lower()}_delay.svg"
    write_plot(path, f"{cell}: delay against load at {SLEW_NS * 1e3:g} ps input slew", panels, "Load (fF)", "Delay (ps)")
    return path


# run identity

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise DatasheetError(f"git {' '.join(words)}: {done.stderr.strip()}")
    return done.stdout


def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", done.stdout)
    if not match:
        raise DatasheetError("ngspice -v names no version")
    return match[1]


def library_state(path):
    relative = str(Path(path).relative_to(ROOT))
    status = git("status", "--porcelain", "--", relative).strip()
    if not status:
        return "as committed"
    if status.startswith("??"):
        return "not yet committed"
    return "changed since the last commit"


# document

def design_facts(cell):
    description = tomllib.loads((ROOT / "cells" / f"{cell}.toml").read_text())
    units = sum(device.get("fingers", 1) for device in description.get("device", [])
                if device.get("type") == "nmos" and device.get("g") == "VBN" and device.get("s") == "VSS")
    return description, units


def port_rows(cell, description, libraries):
    rows = []
    inputs, outputs = description.get("inputs", []), description.get("outputs", [])
    for port in description["ports"]:
        if port in ("VDD", "VSS"):
            direction = "supply" if port == "VDD" else "ground"
            capacitance = ["", ""]
        else:
            direction = "input" if port in inputs else "output" if port in outputs else "bias"
            capacitance = []
            for corner in CORNERS:
                library = libraries[corner.name][cell]
                if port in library.capacitance_ff:
                    capacitance.append(number_text(library.capacitance_ff[port], 3))
                elif port in library.max_load_ff:
                    capacitance.append(f"drives up to {number_text(library.max_load_ff[port], 3)}")
                else:
                    raise DatasheetError(f"{cell} at {corner.name}: the Liberty gives no capacitance of {port}")
        role = PORT_ROLES.get((cell, port)) or GENERIC_ROLES.get(port) or pair_role(port, inputs, outputs)
        rows.append(f"| {port} | {direction} | {capacitance[0] or 'rail'} | {capacitance[1] or 'rail'} | {role} |")
    return rows


def pair_role(port, inputs, outputs):
    side = "P side" if port.endswith("P") else "N side"
    kind = "CML input" if port in inputs else "CML output"
    return f"{kind}, {side} of pair {port[:-1]}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def met(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def spec_cell(values, row, kind):
    if kind == "swing":
        least, greatest = worst(values, "least"), worst(values, "greatest")
        text = number_text(least, 4) if abs(greatest - least) < 0.05 else f"{number_text(least, 4)} to {number_text(greatest, 4)}"
        failed = not (met(row, least) and met(row, greatest))
    else:
        sense = {"tail": "magnitude", "delay": "greatest", "toggle": "least"}[kind]
        value = worst(values, sense)
        text = signed_text(value, 2) if kind == "tail" else number_text(value, 4 if kind == "delay" else 3)
        failed = not met(row, value)
    return f"**{text}, missed**" if failed else text


def spec_table(cell, spec, rows):
    kinds = [("swing", "Swing, mV"), ("tail", "Tail current against its units, %"), ("delay", "Delay, ps"),
             ("toggle", "Toggle rate, GHz")]
    lines = ["| Corner | " + " | ".join(title for _, title in kinds) + " |", "|---" * (len(kinds) + 1) + "|"]
    for corner in CORNERS:
        cells = []
        for kind, _ in kinds:
            row = rows.get((cell, kind))
            cells.append("rail to rail, no row" if row is None else spec_cell(spec[(cell, kind, corner.name)], row, kind))
        lines.append(f"| {corner.name} | " + " | ".join(cells) + " |")
    limits = [("" if rows.get((cell, kind)) is None else limit_text(rows[(cell, kind)])) or "none" for kind, _ in kinds]
    lines.append("| limit | " + " | ".join(limits) + " |")
    return lines


def delay_rows(cell, libraries):
    lines = ["| Corner, edge | " + " | ".join(f"{load * 1e3:g} fF" for load in libraries["tt"][cell].arcs[0].rise.loads) + " |",
             "|---" * 6 + "|"]
    for corner in CORNERS:
        arcs = libraries[corner.name][cell].arcs
        for edge in ("rise", "fall"):
            rows = [getattr(arc, edge).values[getattr(arc, edge).slews.index(SLEW_NS)] for arc in arcs]
            slowest = [worst(list(column), "greatest") * 1e3 for column in zip(*rows)]
            lines.append(f"| {corner.name}, {edge} | " + " | ".join(number_text(value, 3) for value in slowest) + " |")
    return lines


KIT_NAMES = {
    "DLY1": "sg13g2_buf_1",
    "CM2CMOS": "sg13g2_buf_1",
    "CM42_COUT": "2 sg13g2_nand2_1 + sg13g2_o21ai_1",
    "FILL": "sg13g2_fill_1",
}

FUNCTIONS = {
    "TAP": "well ties, the end of every row",
    "FILL": "one site of rails, tap strips, bias line and well bands",
    "BIASREF": "sets VBN from 10 uA into IREF",
    "DLY1": "buffer, YP follows AP",
    "CM42_COUT": "majority of three, CP high when two of X0P, X1P and X2P are",
    "CM2CMOS": "CML to CMOS, Y follows AP",
}

CELL_TEXT = {
    "TAP": "A column of n-tap and p-tap across the bands. TAP closes each end of a row. Inside a row every cell "
           "ties its own wells and needs no TAP beside it.",
    "FILL": "One site of rails with their tap strips, bias line and well bands, to fill the gaps of a row.",
    "BIASREF": "The unit tail device, diode-connected through an rppd, with a dummy on each side. 10 uA into IREF "
               "sets VBN, which reaches every cell of the row along the bias line.",
    "DLY1": "One CML buffer stage. A pair of switches steers a 40 uA tail into two rppd loads, and YP follows AP.",
    "CM42_COUT": "A majority of three. Three input pairs of 50 uA steer into two summing nodes, and two restoring "
                 "stages of 80 and 60 uA bring the decision back to the standard swing.",
    "CM2CMOS": "A CML to CMOS converter. A pre-stage on a 200 uA tail takes the input to half the standard swing, "
               "and drives a pair on a 120 uA tail whose loads are a PMOS current mirror. One inverter takes the "
               "mirror's output to Y from rail to rail. Y follows AP.",
}

SPEC_NOTES = {
    "DLY1": "Swing covers YP and YN, as the least and the greatest where they differ. Tail current is the worst "
            "deviation from 40 uA over both input states. Delay is the worse of the two edges, between the "
            "differential crossings of input and output, and toggle rate the highest input rate at which the "
            "output keeps 80 % of its DC swing when the input comes from one DLY1 driven by 10 ps edges. A DLY1 "
            "whose input comes through a further DLY1 sees smaller input swings at that rate and fails 3 GHz at ss.",
    "CM42_COUT": "Swing is the least and the greatest over both outputs and every code. Tail current is the cell's "
                 "ground current against its 29 units, the worst over the codes. Delay is the worse edge over the "
                 "codes that signoff's bench switches, and toggle rate the highest input rate that keeps 80 % of the "
                 "DC swing.",
    "CM2CMOS": "Y is a CMOS output from rail to rail, so the specification has no swing row. Delay runs from the "
               "input's differential crossing to Y at VDD / 2 with one sg13g2_inv_1 as load, and toggle rate is the "
               "highest input rate with a full rail-to-rail output.",
}

# the input and output of each cell's arc in the bench
BENCH_ARCS = {"DLY1": ("AP", "YP"), "CM42_COUT": ("X0P", "CP"), "CM2CMOS": ("AP", "Y")}

KIND_WORDS = {"swing": "swing", "tail": "tail current", "delay": "delay", "toggle": "toggle rate"}


@dataclass
class Sources:
    values_path: Path
    spec: dict
    rows: dict
    libraries: dict
    kit_areas: dict
    kit_row_height: float
    measured: dict
    our_liberty: dict
    kit_points: dict
    plots: dict
    signoff_run: str
    liberty_run: str
    bench_run: str


def build(values_path):
    started = time.monotonic()
    values_path = Path(values_path)
    spec, rows = read_spec(values_path)
    netlists = spec_netlists(values_path)
    kit = kit_root()
    kit_lef = kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    kit_spice = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    kit_lib = kit / "libs.ref/sg13g2_stdcell/lib"

    # Liberty and LEF
    libraries = {corner.name: {cell: read_cell(ROOT / corner.library, cell) for cell in CELLS} for corner in CORNERS}
    kit_buffer = {corner.name: read_cell(kit_lib / corner.kit_library, "sg13g2_buf_1") for corner in CORNERS}
    kit_inverter = {corner.name: read_cell(kit_lib / corner.kit_library, "sg13g2_inv_1") for corner in CORNERS}
    kit_areas = {name: lef_area(kit_lef, name) for name in ("sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_fill_1")}
    kit_row_height = kit_areas["sg13g2_fill_1"] / 0.48
    if kit_device_count(kit_spice, "sg13g2_fill_1"):
        raise DatasheetError("sg13g2_fill_1 holds devices, so its static power is no longer none")
    for cell in LOGIC_CELLS:
        for corner in CORNERS:
            if libraries[corner.name][cell].leakage_nw <= 0:
                raise DatasheetError(f"{cell} at {corner.name}: the Liberty gives no static power")

    # benches
    benches = []
    for corner in CORNERS:
        cml_load = libraries[corner.name]["DLY1"].capacitance_ff["AP"] * 1e-3
        cmos_load = kit_inverter[corner.name].capacitance_ff["A"] * 1e-3
        for cell in LOGIC_CELLS:
            benches.append(Bench(cell, corner, cmos_load if cell == "CM2CMOS" else cml_load))
    shutil.rmtree(WORK, ignore_errors=True)
    bench_started = time.monotonic()
    with ThreadPoolExecutor(max_workers=min(len(benches), os.cpu_count() or 1)) as pool:
        results = list(pool.map(measure, benches))
    bench_seconds = time.monotonic() - bench_started
    measured = {(result.cell, result.corner): result for result in results}

    # second sources
    kit_points, our_liberty = {}, {}
    for corner in CORNERS:
        result = measured[("DLY1", corner.name)]
        arc = kit_buffer[corner.name].arcs[0]
        kit_points[(corner.name, "light")] = (result.kit_delay_ps, kit_check(result.kit_delay_ps, arc.rise, arc.fall, SLEW_NS, result.load_pf))
        kit_points[(corner.name, "heavy")] = (result.heavy_delay_ps, kit_check(result.heavy_delay_ps, arc.rise, arc.fall, HEAVY_SLEW_NS, HEAVY_LOAD_PF, nearer=True))
        for cell in LOGIC_CELLS:
            result, library = measured[(cell, corner.name)], libraries[corner.name][cell]
            static_check(cell, corner.name, result.dut_static_nw, library.leakage_nw)
            our_liberty[(cell, corner.name)] = liberty_delays(cell, library, result.load_pf)
            delay_check(cell, corner.name, result.dut_delay_ps, our_liberty[(cell, corner.name)])

    plots = {cell: plot_cell(cell, libraries) for cell in LOGIC_CELLS}

    # run identity
    head = git("rev-parse", "--short", "HEAD").strip()
    tree = "a clean tree" if not git("status", "--porcelain").strip() else "a tree with uncommitted changes"
    shown = values_path.resolve().relative_to(ROOT) if values_path.resolve().is_relative_to(ROOT) else values_path
    signoff_run = (f"{shown} (sha256 {digest(values_path)}), read at commit {head} on {tree}. Its rows were "
                   f"simulated on the {' and '.join(netlists)} netlists.")
    states = {library_state(ROOT / corner.library) for corner in CORNERS}
    names = " and ".join(f"{Path(corner.library).stem} (sha256 {digest(ROOT / corner.library)})" for corner in CORNERS)
    state = f"both {states.pop()} at {head}" if len(states) == 1 else f"not in the same state at {head}"
    liberty_run = f"{names}, {state}, written by odlay characterise."
    bench_run = (f"ngspice-{ngspice_version()} at commit {head} on {tree}, {len(benches) * 2} decks in "
                 f"{bench_seconds:.0f} s, kept in {WORK.relative_to(ROOT)}.")

    sources = Sources(values_path, spec, rows, libraries, kit_areas, kit_row_height, measured, our_liberty,
                      kit_points, plots, signoff_run, liberty_run, bench_run)
    text = document(sources)
    DOCUMENT.write_text(text)
    return time.monotonic() - started, text


def document(sources):
    shown = sources.values_path.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else sources.values_path
    lines = [f"<!-- Generated by benches/datasheet.py from {shown}, the Liberty in lib and its own ngspice bench. "
             "Edit the generator, not this file. -->", ""]
    lines += introduction(sources)
    for cell in CELLS:
        lines += cell_section(cell, sources)
    lines += kit_section(sources)
    lines += check_section(sources)
    lines += [
        "## Runs", "",
        "| Run | Figures | Identity |",
        "|---|---|---|",
        f"| sign-off | swing, tail current, delay and toggle rate at fanout of one | {sources.signoff_run} |",
        f"| Liberty | areas, pin capacitances, our static power, delay against load | {sources.liberty_run} |",
        f"| bench | the kit's static power, both sides of the delay comparison and the checks | {sources.bench_run} |",
        "",
        "The kit's areas come from its standard-cell LEF, and the tables of sg13g2_buf_1 and the input capacitance "
        "of sg13g2_inv_1 from its Liberty at typ 1.2 V 25 C and slow 1.08 V 125 C.",
        "",
    ]
    return "\n".join(lines)


def introduction(sources):
    tt = sources.libraries["tt"]
    lines = [
        "# ODLAY row cells",
        "",
        "ODLAY's row cells are current-mode differential (CML) cells for the IHP SG13G2 kit, drawn with sg13_lv "
        "devices. A logic level is a pair of wires, P and N, one at VDD and the other about 0.3 V "
        "below it. Each gate steers a tail current, a whole number of 10 uA units, through a pair of switches into "
        "rppd loads, so its supply current hardly changes when it switches. The tails take their gate voltage from "
        "the bias line VBN, which runs along the row on a fixed track and which one BIASREF sets from 10 uA fed into "
        "its IREF pin. Every cell ties its own wells, so a row needs TAP only at its ends.",
        "",
        f"Cells stand in rows {number_text(ROW[1], 3)} um high on a {number_text(ROW[0], 2)} um site. Every figure "
        "is given at two corners. The cells are specified on a supply from 1.08 to 1.2 V, the supplies of the ss "
        "and tt corners; at 1.32 V with fast devices at 125 C, CM2CMOS's Y does not reach the rail with AP high.",
        "",
        "| Corner | Devices | Resistors | Supply | Temperature |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {corner.name} | {corner.mos} | {corner.res} | {corner.vdd} V | {corner.temp} C |" for corner in CORNERS]
    lines += ["", "| Cell | Function | Width, sites | Area, um² | Tail current |", "|---|---|---|---|---|"]
    for cell in CELLS:
        _, units = design_facts(cell)
        area = tt[cell].area
        tail = f"{units * 10} uA" if cell in LOGIC_CELLS else ("10 uA through IREF" if cell == "BIASREF" else "none")
        lines.append(f"| {cell} | {FUNCTIONS[cell]} | {round(area / (ROW[0] * ROW[1]))} | {number_text(area, 4)} | {tail} |")
    lines += ["", "CM42_COUT's tail current is the sum of three input pairs of 50 uA and restoring stages of 80 and "
              "60 uA. Areas are those of the Liberty.", ""]
    return lines


def cell_section(cell, sources):
    description, _ = design_facts(cell)
    lines = [f"## {cell}", "", CELL_TEXT[cell], ""]
    lines += ["| Port | Direction | Capacitance tt, fF | Capacitance ss, fF | Role |", "|---|---|---|---|---|"]
    lines += port_rows(cell, description, sources.libraries)
    lines += ["", "Pin capacitances and the greatest load on an output are those of the Liberty at each corner.", ""]
    if cell not in LOGIC_CELLS:
        return lines
    lines += [f"From the sign-off run, at fanout of one. A figure that misses its limit is marked.", ""]
    lines += spec_table(cell, sources.spec, sources.rows)
    lines += ["", SPEC_NOTES[cell] + misses_text(cell, sources.spec, sources.rows), ""]
    lines += [f"![{cell} delay against load]({sources.plots[cell].relative_to(DOCUMENT.parent)})", ""]
    lines += [f"From the Liberty, at {SLEW_NS * 1e3:g} ps input slew (20 to 80 %). The plot draws each arc's "
              "cell_rise (solid) and cell_fall (dashed), and the table gives the slowest arc at each load, in ps.", ""]
    lines += delay_rows(cell, sources.libraries) + [""]
    return lines


def kit_section(sources):
    tt, ss = sources.libraries["tt"], sources.libraries["ss"]
    lines = ["## Against the kit's cells", "",
             "Each of our cells stands beside the kit's nearest standard cell. TAP and BIASREF have no counterpart "
             "in the kit. For DLY1 it is sg13g2_buf_1, the kit's plain buffer, and for CM2CMOS it is sg13g2_buf_1 "
             "too, the nearest function to a converter. For CM42_COUT it is a majority of three built from kit "
             "cells, Y = nand(nand(A, B), o21ai(A, B, C)), with the areas of the three cells summed. FILL stands "
             "beside sg13g2_fill_1.", "",
             "| Cell | Area, um² | Static power tt, nW | Static power ss, nW | Kit's nearest | Area, um² | "
             "Static power tt, nW | Static power ss, nW |",
             "|---|---|---|---|---|---|---|---|"]
    ratios = []
    for cell in CELLS:
        ours = [number_text(tt[cell].area, 4), static_text(cell, tt[cell].leakage_nw), static_text(cell, ss[cell].leakage_nw)]
        if cell in ("TAP", "BIASREF"):
            kit = ["no counterpart", "none", "none", "none"]
        elif cell == "FILL":
            kit = ["sg13g2_fill_1", number_text(sources.kit_areas["sg13g2_fill_1"], 4), "0, no devices", "0, no devices"]
        else:
            areas = sources.kit_areas
            area = areas["sg13g2_buf_1"] if cell != "CM42_COUT" else 2 * areas["sg13g2_nand2_1"] + areas["sg13g2_o21ai_1"]
            powers = [sources.measured[(cell, corner.name)].kit_static_nw for corner in CORNERS]
            ratios += [library[cell].leakage_nw / power for library, power in zip((tt, ss), powers)]
            kit = [KIT_NAMES[cell], number_text(area, 4)] + [number_text(power, 3) for power in powers]
        lines.append(f"| {cell} | " + " | ".join(ours + kit) + " |")
    lines += ["",
              "Our areas and static powers are those of the Liberty, the static power as the mean over every input "
              "code. The kit's areas are the sizes in its LEF, on rows "
              f"{number_text(sources.kit_row_height, 3)} um high against our {number_text(ROW[1], 3)} um. The kit's "
              "static powers come from the bench, as the mean supply current over every input state times VDD. "
              "TAP, FILL and BIASREF draw nothing from VDD in their extracted netlists. The wells' junction is not "
              "in them, and BIASREF's 10 uA arrives through IREF. The document \"Well leakage of the TAP and FILL "
              "cells\" puts that junction at 0.1 nA or less per cell at ss.",
              "",
              f"A CML gate spends its tail current all the time, so our logic cells draw {grouped(min(ratios))} "
              f"to {grouped(max(ratios))} times the static power of the kit's counterparts. That is what a "
              "steady supply current and a small swing cost. The bench measures our static power as well, and the "
              f"generator stops when it strays from the Liberty's by more than {percent(STATIC_TOLERANCE)}.",
              "",
              "| Cell | Corner | Load, fF | Our delay, ps | Our Liberty, ps | Kit's delay, ps | Kit's nearest |",
              "|---|---|---|---|---|---|---|"]
    for cell in LOGIC_CELLS:
        for corner in CORNERS:
            result = sources.measured[(cell, corner.name)]
            lines.append(f"| {cell} | {corner.name} | {number_text(result.load_pf * 1e3, 3)} | "
                         f"{edges_text(result.dut_delay_ps)} | {edges_text(sources.our_liberty[(cell, corner.name)])} | "
                         f"{edges_text(result.kit_delay_ps)} | {KIT_NAMES[cell]} |")
    arcs = ", ".join(f"{cell} {source} to {target}" for cell, (source, target) in BENCH_ARCS.items())
    lines += ["",
              "From the bench, except the column of our Liberty. Each delay is rise / fall, from the middle of the "
              f"input ramp to the 50 % point of the output, at {SLEW_NS * 1e3:g} ps input slew (20 to 80 %), on the "
              f"arcs {arcs} and the kit's A to its output. Our inputs are complementary ramps between VDD - 0.3 V "
              "and VDD, and the kit's are ramps between the rails. A CML output's 50 % point lies halfway between "
              "its two levels and a CMOS output's at VDD / 2, as the Liberty files of both libraries measure them. "
              "Both sides "
              "of a row run in the same ngspice deck. Ours are the extracted netlists, each biased by its own BIASREF "
              "fed 10 uA. The kit's are its schematic netlists with no wiring, which favours the kit.",
              "",
              "The load on DLY1, CM42_COUT and their counterparts is one DLY1 input, the AP capacitance of our "
              "Liberty at that corner. The load on CM2CMOS and its buffer is one sg13g2_inv_1 input, the A "
              "capacitance of the kit's Liberty, as in signoff's bench. CM42_COUT switches X0 with X1 and X2 apart, "
              "and the kit's majority switches A with B and C apart. Each runs with both side states, and each edge "
              "is given from the slower one. The column of our Liberty interpolates between its loads at the same "
              f"slew and takes the slowest side state, and the generator stops when the bench strays from it by "
              f"more than {percent(DELAY_TOLERANCE)}. These delays are of one output of a pair, so they differ "
              "from signoff's differential figures above.",
              "",
              delay_summary(sources),
              ""]
    return lines


def delay_summary(sources):
    parts = []
    for cell in LOGIC_CELLS:
        shares = [max(sources.measured[(cell, corner.name)].dut_delay_ps) / max(sources.measured[(cell, corner.name)].kit_delay_ps)
                  for corner in CORNERS]
        parts.append((cell, shares))
    (first, shares), *rest = parts
    text = (f"On the worse edge, {first}'s delay is {number_text(shares[0], 2)} times its counterpart's at tt and "
            f"{number_text(shares[1], 2)} times at ss")
    for index, (cell, shares) in enumerate(rest):
        joiner = ", and " if index == len(rest) - 1 else ", "
        text += f"{joiner}{cell}'s {number_text(shares[0], 2)} and {number_text(shares[1], 2)} times"
    return text + "."


def check_section(sources):
    scatter = [abs(bench / liberty - 1) for bench_pair, liberty_pair in sources.kit_points.values()
               for bench, liberty in zip(bench_pair, liberty_pair)]
    apart = [abs(liberty[0] - liberty[1]) / min(liberty) for (_, point), (_, liberty) in sources.kit_points.items()
             if point == "heavy"]
    lines = ["## Check of the bench", "",
             "The bench's delays of sg13g2_buf_1 are compared with the kit's own Liberty, interpolated at the same "
             "slew and load, edge by edge. The generator stops when an edge strays by more than "
             f"{percent(KIT_TOLERANCE)}. The kit does not say which netlist its tables were characterised on, and "
             "ours is the schematic with no wiring, so we expect the bench to run a few per cent fast. In this run it "
             f"strays by {percent(round(max(scatter), 3))} at most. A delay off by a factor of 2 fails. At the "
             "datasheet's own load the two edges of sg13g2_buf_1 lie close together, so the bench drives a second "
             f"buf_1 at {HEAVY_SLEW_NS * 1e3:g} ps and {HEAVY_LOAD_PF * 1e3:g} fF, a point of the kit's grid where its "
             f"edges lie {percent(round(min(apart), 2))} or more apart. There each edge must also lie nearer the "
             "Liberty's same edge than its other one, which fails a swapped pair of edges.",
             "",
             "| Corner | Slew, ps | Load, fF | Bench rise / fall, ps | Kit's Liberty rise / fall, ps |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        for point, slew, load_pf in (("light", SLEW_NS, sources.measured[("DLY1", corner.name)].load_pf),
                                     ("heavy", HEAVY_SLEW_NS, HEAVY_LOAD_PF)):
            bench, liberty = sources.kit_points[(corner.name, point)]
            lines.append(f"| {corner.name} | {slew * 1e3:g} | {number_text(load_pf * 1e3, 3)} | {edges_text(bench)} | "
                         f"{edges_text(liberty)} |")
    return lines + [""]


def misses_text(cell, spec, rows):
    missed = {}
    for corner in CORNERS:
        for (name, kind), row in rows.items():
            if name == cell and "missed" in spec_cell(spec[(cell, kind, corner.name)], row, kind):
                missed.setdefault(kind, []).append(corner.name)
    if not missed:
        return ""
    words = [f"{KIND_WORDS[kind]} at {' and '.join(corners)}" for kind, corners in missed.items()]
    return f" In this run {cell} misses its limit of " + ", and of ".join(words) + "."


def grouped(value):
    return f"{float(number_text(value, 2)):,.0f}".replace(",", " ")


def static_text(cell, value):
    if value == 0 and cell in ("TAP", "FILL", "BIASREF"):
        return "0, no path from VDD"
    return number_text(value, 3)


def edges_text(values):
    return " / ".join(number_text(value, 3) for value in values)


def main(arguments):
    if len(arguments) != 1:
        print("usage: datasheet.py VALUES.csv", file=sys.stderr)
        return 2
    try:
        seconds, _ = build(arguments[0])
    except DatasheetError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"wrote {DOCUMENT.relative_to(ROOT)} and {len(LOGIC_CELLS)} plots in {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
