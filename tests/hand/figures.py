# Bench figures from signoff sim, and small second simulations

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


def _row_figures():
    rows = tomllib.loads((ROOT / "signoff/odlay.limits.toml").read_text())["spec"]
    return {row["name"]: row["figure"] for row in rows}


def _read_table(path):
    figures, names = {}, _row_figures()
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: not a values.csv of signoff")
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if len(line) != 5 or line[0] not in names or not line[1]:
            raise InputError(f"{where}: can't read {line}")
        # a statistic's row reads "tt, 3sigma of 200 samples"
        corner = re.split(r"[\s,]", line[1])[0]
        figures.setdefault(corner, {}).setdefault(names[line[0]], []).append(_number(line[2], where))
    return figures, Path(path).resolve().parent


def _read_output(path):
    figures, folder = {}, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if not line.strip() or line.startswith("row "):
            continue
        if match := re.fullmatch(r"Not a sign-off\. .*; runs in (\S+)", line):
            folder = ROOT / match[1]
            continue
        match = re.fullmatch(r"(\w[\w-]*) (\w[\w.+-]*)((?: \S+=\S+)*): (.*)", line)
        if not match:
            raise InputError(f"{where}: can't read {line!r}")
        bench, corner, words = match[1], match[2], match[4].split(", ")
        for word in words:
            parts = re.fullmatch(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?", word)
            if not parts:
                raise InputError(f"{where}: can't read {word!r}")
            values = [_number(text, where) for text in parts.groups()[1:] if text is not None]
            figures.setdefault(corner, {}).setdefault(f"{bench}.{parts[1]}", []).extend(values)
    if folder is None:
        raise InputError(f"{path}: no line names the runs' folder")
    return figures, folder


def load(paths):
    """({corner: {bench.figure: [values]}}, [run folders]) from values.csv files or saved signoff sim output."""
    figures, folders = {}, []
    if not paths:
        raise InputError("give values.csv or the saved output of signoff sim")
    for path in paths:
        if not Path(path).is_file():
            raise InputError(f"{path}: no such file")
        found, folder = (_read_table if str(path).endswith(".csv") else _read_output)(path)
        for corner, values in found.items():
            for name, numbers in values.items():
                figures.setdefault(corner, {}).setdefault(name, []).extend(numbers)
        folders.append(folder)
    if not figures:
        raise InputError(f"no figures in {', '.join(map(str, paths))}")
    return figures, folders


def sample_counts(paths):
    """{(corner, figure): samples} that the statistic rows of values.csv files state."""
    counts, names = {}, _row_figures()
    for path in paths:
        if not str(path).endswith(".csv"):
            continue
        with open(path, newline="") as stream:
            for line in list(csv.reader(stream))[1:]:
                if match := re.fullmatch(r"(\S+), \S+ of (\d+) samples", line[1]):
                    counts.setdefault((match[1], names[line[0]]), set()).add(int(match[2]))
    for (corner, figure), found in counts.items():
        if len(found) != 1:
            raise InputError(f"at {corner}, {figure} has rows of {sorted(found)} samples")
    return {key: found.pop() for key, found in counts.items()}


def need(figures, corner, *names):
    missing = [name for name in names if not figures.get(corner, {}).get(name)]
    if missing:
        raise InputError(f"at {corner}, no {', '.join(missing)}")
    return [figures[corner][name] for name in names]


def run_folder(folders, bench, corner):
    for folder in folders:
        if (folder / bench / corner / "run.sp").is_file():
            return folder / bench / corner
    raise InputError(f"no run of {bench} at {corner} in {', '.join(map(str, folders))}")


def simulate(run, body, name, *names):
    """The values that a deck prints under names, with the models, corner and cells of one signoff run."""
    lines = (run / "run.sp").read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise InputError(f"{run / 'run.sp'} is not a deck of signoff")
    header = lines[1:lines.index(".include cells.spice")]
    work = ROOT / "build/hand" / f"{name}_{run.name}"
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "deck.sp"
    deck.write_text("\n".join([f"* {name} at {run.name}", *header, f'.include "{run / "cells.spice"}"', body, ".end", ""]))

    output = _ngspice(run, deck)
    printed = {match[1]: _number(match[2], deck) for match in re.finditer(rf"(?m)^(\w+) = ({NUMBER})$", output)}
    if missing := [wanted for wanted in names if wanted not in printed]:
        raise InputError(f"{deck} printed no {', '.join(missing)}; see {work / 'deck.log'}")
    return [printed[name] for name in names]


def _ngspice(run, deck):
    """ngspice's output on a deck, run in the deck's folder with the start-up file of a signoff run."""
    # signoff's own start-up file loads the kit's OSDI models
    setup = run.parents[2] / "spice"
    environment = os.environ | {"SPICE_USERINIT_DIR": str(setup), "PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, env=environment, capture_output=True, text=True)
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?mi)^\s*error|failed", done.stdout + done.stderr):
        raise InputError(f"ngspice failed on {deck}; see {log}")
    return done.stdout


def rerun(run, control, name):
    """The folder of a copy of a run's deck and cells, run again with its .control section replaced.

    Every other line stays, so a sample keeps its models and seed, and with
    them its mismatch.
    """
    for file in ("run.sp", "cells.spice"):
        if not (run / file).is_file():
            raise InputError(f"{run / file}: no such file")
    text = (run / "run.sp").read_text()
    sections = re.findall(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*", text)
    if len(sections) != 1:
        raise InputError(f"{run / 'run.sp'} has {len(sections)} .control sections, not one")
    work = ROOT / "build/hand" / f"{name}_{run.name}"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    shutil.copy(run / "cells.spice", work)
    deck = work / "run.sp"
    deck.write_text(text.replace(sections[0], control.strip()))
    _ngspice(run, deck)
    return work


def log_values(path, *names):
    """The values that a run log gives once each under names."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S*)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in values:
            raise InputError(f"{path}:{number}: a second {match[1]}")
        values[match[1]] = _number(match[2], f"{path}:{number}")
    if missing := [name for name in names if name not in values]:
        raise InputError(f"{path} gives no {', '.join(missing)}")
    return [values[name] for name in names]


def load_resistance(run):
    """One output load of the DLY1 that a run simulated, in Ohm, from its segments at the operating current."""
    devices = cell_devices(run, "DLY1")
    if load_chain(devices, "YP") != load_chain(devices, "YN"):
        raise InputError(f"DLY1 in {run / 'cells.spice'} has no two equal legs of rppd segments")
    drop, = load_drops(run, "DLY1", "YP", [40e-6])
    return drop / 40e-6


def node_capacitance(run):
    """Capacitance of a DUT output in the bench's chain, from its admittance at 100 MHz.

    We hold the inputs balanced, as at the crossing, because the delay is set
    there and so is the switches' Miller capacitance. With the pair fully
    switched the node shows little more than half of it.
    """
    plus, minus = simulate(run, """
vsupply VDD 0 {vdd}
iref VDD IREF 10u
xbias IREF VBN VDD 0 BIASREF
vinp INP 0 {vdd-0.15}
vinn INN 0 {vdd-0.15}
xdriver INP INN AP AN VBN VDD 0 DLY1
xdut AP AN YP YN VBN VDD 0 DLY1
xload YP YN ZP ZN VBN VDD 0 DLY1

* opposite currents, as an edge draws them
iplus 0 YP DC 0 AC 1
iminus 0 YN DC 0 AC 1 180
.control
ac lin 1 100meg 100meg
let omega = 2 * pi * 100e6
let plus_ff = real(imag(1 / v(yp)) / omega * 1e15)
let minus_ff = real(imag(-1 / v(yn)) / omega * 1e15)
print plus_ff minus_ff
.endc
""", "node", "plus_ff", "minus_ff")
    return (plus + minus) / 2 * 1e-15


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text, where):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise InputError(f"{where}: {text!r} is no number")
    return _number(match[1], where) * SCALES.get(match[2], 1)


def deck_value(run, pattern, what):
    """A number that the run's deck states, found by a pattern with one group."""
    path = run / "run.sp"
    found = re.findall(pattern, path.read_text(), flags=re.I | re.M)
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} places give {what}, not one")
    return spice_number(found[0], path)


def cell_block(run, cell):
    path = run / "cells.spice"
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    block = re.search(rf"(?ims)^\.subckt {cell}\s.*?^\.ends", path.read_text())
    if not block:
        raise InputError(f"{path} has no {cell}")
    return re.sub(r"\n\+", " ", block[0])


def cell_devices(run, cell):
    """(nodes, model, parameters) of each resistor and transistor of a cell, nets in lower case."""
    devices = []
    for line in cell_block(run, cell).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0][0] not in "xXrR":
            continue
        parameters = [word for word in words[1:] if "=" in word and not word.startswith("$")]
        bare = [word for word in words[1:] if "=" not in word and not word.startswith("$")]
        if "$[rppd]" in (word.lower() for word in words):
            body = re.search(r"\$SUB=(\S+)", line, flags=re.I)
            devices.append(((*bare[:2], body[1] if body else "vdd"), "rppd", parameters))
        elif words[0][0] in "xX" and len(bare) >= 2:
            devices.append((bare[:-1], bare[-1].lower(), parameters))
    devices = [([node.lower() for node in nodes], model, parameters) for nodes, model, parameters in devices]
    if not devices:
        raise InputError(f"{cell} in {run / 'cells.spice'} has no devices")
    return devices


def load_chain(devices, node):
    """The parameters of each rppd segment on the path from VDD to a node."""
    segments = [device for device in devices if device[1] == "rppd"]
    chain, net, last = [], node.lower(), None
    while net != "vdd":
        touching = [segment for segment in segments if net in segment[0][:2] and segment is not last]
        if len(touching) != 1 or len(chain) > len(segments):
            raise InputError(f"no single rppd path from VDD to {node}: {len(touching)} segments at {net}")
        last = touching[0]
        chain.append(" ".join(last[2]))
        ends = last[0][:2]
        net = ends[1] if ends[0] == net else ends[0]
    return chain


def load_drops(run, cell, node, currents):
    """Voltage across the load from VDD to a node of a cell, at each current, from the kit's rppd model."""
    chain = load_chain(cell_devices(run, cell), node)
    lines, names = ["vsupply TOP 0 {vdd}"], []
    for index, current in enumerate(currents):
        nets = ["TOP", *(f"N{index}_{step}" for step in range(1, len(chain))), f"END{index}"]
        for step, parameters in enumerate(chain):
            lines.append(f"xsegment{index}_{step} {nets[step]} {nets[step + 1]} TOP rppd {parameters}")
        lines.append(f"isink{index} END{index} 0 {current:.6e}")
        names.append(f"drop{index}")
    control = [".control", "op", *(f"let drop{index} = v(top) - v(end{index})" for index in range(len(currents))),
               f"print {' '.join(names)}", ".endc"]
    return simulate(run, "\n".join(lines + control), f"load_{node.lower()}", *names)


def tail_units(devices):
    """{tail net: count of unit devices} of the transistors gated by VBN with one end on VSS."""
    tails = {}
    for nodes, model, _ in devices:
        if model != "rppd" and len(nodes) >= 3 and nodes[1] == "vbn" and "vss" in (nodes[0], nodes[2]):
            tail = nodes[2] if nodes[0] == "vss" else nodes[0]
            tails[tail] = tails.get(tail, 0) + 1
    return tails


def pair_tails(devices, nets):
    """{tail net: count of unit devices} of the pairs whose switches drain into any of the nets."""
    tails, nets = tail_units(devices), {net.lower() for net in nets}
    found = {}
    for nodes, model, _ in devices:
        if model != "rppd" and len(nodes) >= 3 and {nodes[0], nodes[2]} & nets:
            found |= {end: tails[end] for end in (nodes[0], nodes[2]) if end in tails}
    if not found:
        raise InputError(f"no tail feeds {', '.join(sorted(nets))}")
    return found


def switch_stages(devices, first):
    """The pairs of nets that a decision passes through, from the first pair on, with each later stage's tail net."""
    tails = tail_units(devices)
    nets = tuple(net.lower() for net in first)
    stages = [(nets, None)]
    while True:
        drains, feeding = {}, set()
        for nodes, model, _ in devices:
            if model == "rppd" or len(nodes) < 3 or nodes[1] not in nets:
                continue
            ends = [end for end in (nodes[0], nodes[2]) if end not in tails]
            feeding |= {end for end in (nodes[0], nodes[2]) if end in tails}
            if len(ends) != 1:
                raise InputError(f"the switch gated by {nodes[1]} has no single tail: {nodes}")
            drains.setdefault(nodes[1], set()).add(ends[0])
        if not drains:
            return stages
        if sorted(drains) != sorted(nets) or any(len(ends) != 1 for ends in drains.values()) or len(feeding) != 1:
            raise InputError(f"the nets {', '.join(nets)} don't drive one pair about one tail: {drains}")
        # the drain of the switch on the plus side is the next minus side
        nets = (drains[nets[1]].pop(), drains[nets[0]].pop())
        if len(stages) > len(devices):
            raise InputError(f"the stages from {', '.join(first)} form a loop")
        stages.append((nets, feeding.pop()))


def corners_of(figures, *benches):
    """The corners at which any of the benches printed figures."""
    prefixes = tuple(f"{bench}." for bench in benches)
    corners = [corner for corner, values in figures.items() if any(name.startswith(prefixes) for name in values)]
    if not corners:
        raise InputError(f"no figures of {' or '.join(benches)}")
    return corners


def command(main):
    """Runs a check on the paths given, failing on unreadable input."""
    try:
        sys.exit(main(sys.argv[1:]))
    except InputError as error:
        sys.exit(finish([str(error)], []))


def finish(failures, lines):
    for line in lines:
        print(line)
    for line in failures:
        print(f"FAIL {line}", file=sys.stderr)
    return 1 if failures else 0
