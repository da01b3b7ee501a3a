#!/usr/bin/env python3
import math
import re

from figures import (InputError, cell_block, cell_devices, command, corners_of, deck_value, finish,
                     load, load_drops, need, pair_tails, run_folder, simulate, spice_number, switch_stages, tail_units)

CELL = "CM42_COUT"
SUMMING = ("sp", "sn")

# Each stage takes between 0.69 R C, for a step at its input, and R C, for a
# slow ramp, and less where it starts to move before its input crosses. We
# allow a factor just under the square root of 2, so any delay that passes
# would fail if it were doubled or halved.
FACTOR = 1.4

# The worst run's delay is printed rounded.
ROUNDING = 1e-3


def judge(delay_ps, stages):
    """The worst delay against the sum of 0.69 R C over the stages, given as (R, C) pairs."""
    expected = sum(0.69 * load_ohm * node_f for load_ohm, node_f in stages) * 1e12
    ratio = delay_ps / expected
    return 1 / FACTOR <= ratio <= FACTOR, f"delay {delay_ps:.1f} ps, sum of 0.69 R C {expected:.1f} ps (ratio {ratio:.2f})"


def read_edges(path):
    """[(levels, rise, fall)] of each delay run in a run log, rise or fall None where the log has none."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    runs = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("levels "):
            runs.append([line.split(":")[0], None, None])
            continue
        match = re.fullmatch(r"delay_(rise|fall)_ps = (\S+)", line.strip())
        if not match:
            continue
        if not runs:
            raise InputError(f"{path}:{number}: a delay before the first run's levels")
        slot = 1 if match[1] == "rise" else 2
        if runs[-1][slot] is not None:
            raise InputError(f"{path}:{number}: a second {match[1]} delay in {runs[-1][0]}")
        runs[-1][slot] = spice_number(match[2], f"{path}:{number}")
    return [tuple(run) for run in runs]


def judge_edges(runs, count, delay_ps):
    """Failures of the runs: a count other than expected, an edge missing or not positive, a worst other than the figure."""
    failures = []
    if len(runs) != count:
        failures.append(f"{len(runs)} delay runs, not {count}")
    for levels, rise, fall in runs:
        for edge, value in (("rise", rise), ("fall", fall)):
            if value is None or not value > 0:
                failures.append(f"{levels}: {edge} delay {value}")
    edges = [value for _, rise, fall in runs for value in (rise, fall) if value is not None]
    if edges and not math.isclose(max(edges), delay_ps, rel_tol=ROUNDING):
        failures.append(f"slowest edge {max(edges):.2f} ps, but delay_ps {delay_ps:.2f} ps")
    return failures


def node_capacitances(run, stages, unit):
    """Mean capacitance of each stage's two nets, from their admittance at 100 MHz.

    Input 0 is held balanced and the other two apart, as when input 0 crosses
    and decides, so every stage sits at its crossing.
    """
    header, rest = cell_block(run, CELL).split("\n", 1)
    ports = [port.lower() for port in header.split()[2:]]
    inner = [net for pair in stages for net in pair if net not in ports]
    body = ["vsupply VDD 0 {vdd}", f"iref VDD IREF {unit:.6e}", "xbias IREF VBN VDD 0 BIASREF",
            "vin0p IN0P 0 {vdd-0.15}", "vin0n IN0N 0 {vdd-0.15}",
            "vin1p IN1P 0 {vdd}", "vin1n IN1N 0 {vdd-0.3}",
            "vin2p IN2P 0 {vdd-0.3}", "vin2n IN2N 0 {vdd}",
            f".subckt PROBE {' '.join(ports + inner)}", rest]

    # one copy of the chain for each stage probed
    names, measures = [], []
    for index, (plus, minus) in enumerate(stages):
        nets = {f"x{pair}{side}": f"D{index}_{pair}{side.upper()}" for pair in range(3) for side in "pn"}
        nets |= {"cp": f"C{index}P", "cn": f"C{index}N", "vbn": "VBN", "vdd": "VDD", "vss": "0"}
        nets |= {net: f"S{index}_{net.upper()}" for net in inner}
        if missing := [port for port in ports if port not in nets]:
            raise InputError(f"{CELL} has ports {', '.join(missing)} that the probe doesn't drive")
        for pair in range(3):
            body.append(f"xdriver{index}_{pair} IN{pair}P IN{pair}N D{index}_{pair}P D{index}_{pair}N VBN VDD 0 DLY1")
        body += [f"xdut{index} {' '.join(nets[port] for port in ports + inner)} PROBE",
                 f"xload{index} C{index}P C{index}N Z{index}P Z{index}N VBN VDD 0 DLY1",
                 f"iplus{index} 0 {nets[plus]} DC 0 AC 1",
                 f"iminus{index} 0 {nets[minus]} DC 0 AC 1 180"]
        measures += [f"let plus{index}_ff = real(imag(1 / v({nets[plus]})) / omega * 1e15)",
                     f"let minus{index}_ff = real(imag(-1 / v({nets[minus]})) / omega * 1e15)"]
        names += [f"plus{index}_ff", f"minus{index}_ff"]
    body += [".control", "ac lin 1 100meg 100meg", "let omega = 2 * pi * 100e6", *measures,
             f"print {' '.join(names)}", ".endc"]
    values = simulate(run, "\n".join(body), "stages", *names)
    return [(values[2 * index] + values[2 * index + 1]) / 2 * 1e-15 for index in range(len(stages))]


def stage_loads(run):
    """(R, C) of each stage, R at the current that each side carries at the crossing."""
    devices = cell_devices(run, CELL)
    stages = switch_stages(devices, SUMMING)
    if len(stages) != 3 or stages[-1][0] != ("cp", "cn"):
        raise InputError(f"{CELL}'s decision passes {' then '.join('/'.join(nets) for nets, _ in stages)}, "
                         "not three stages to CP and CN")
    unit = deck_value(run, r"^iref\s+\S+\s+\S+\s+(\S+)", "the reference current")
    tails = tail_units(devices)
    loads = []
    for nets, tail in stages:
        units = tails[tail] if tail else sum(pair_tails(devices, SUMMING).values())
        current = units * unit / 2
        drop, = load_drops(run, CELL, nets[0], [current])
        loads.append(drop / current)
    return list(zip(loads, node_capacitances(run, [nets for nets, _ in stages], unit)))


def main(paths):
    figures, folders = load(paths)
    corners = corners_of(figures, "cout")
    failures, lines = [], []
    for corner in corners:
        delays, = need(figures, corner, "cout.delay_ps")
        run = run_folder(folders, "cout", corner)
        runs = read_edges(run / "run.log")
        stages = stage_loads(run)
        count = 2 * len(pair_tails(cell_devices(run, CELL), SUMMING))
        parts = ", ".join(f"R {load_ohm:.0f} Ohm C {node_f * 1e15:.1f} fF" for load_ohm, node_f in stages)
        for delay_ps in delays:
            good, text = judge(delay_ps, stages)
            (lines if good else failures).append(f"{corner}: {text}; {parts}")
            failures += [f"{corner}: {failure}" for failure in judge_edges(runs, count, delay_ps)]
        for index, edge in ((1, "rise"), (2, "fall")):
            values = [entry[index] for entry in runs if entry[index] is not None]
            if values:
                lines.append(f"{corner}: {edge} delays of {len(values)} runs, {min(values):.1f} to {max(values):.1f} ps")
    return finish(failures, lines)


if __name__ == "__main__":
    command(main)
