#!/usr/bin/env python3

import re
from pathlib import Path

from figures import ROOT, InputError, _number, command, finish, load, run_folder, simulate

# The Liberty's VBN capacitance is the imaginary part of the pin's admittance at 1 MHz. Here we
# take charge over a 20 mV step instead, in a second simulation.
TOLERANCE = 0.10
STEP = 0.02
CELLS = {"dly1": "DLY1", "cout": "CM42_COUT"}


def judge(liberty_ff, measured_ff):
    good = measured_ff > 0 and abs(liberty_ff / measured_ff - 1) <= TOLERANCE
    return good, f"VBN {liberty_ff:.2f} fF in the Liberty, {measured_ff:.2f} fF as charge over a {STEP * 1e3:.0f} mV step"


def liberty_capacitance(path, cell, pin):
    """The capacitance of a cell's pin in a Liberty file, in fF."""
    if not Path(path).is_file():
        raise InputError(f"{path}: no such file")
    text = Path(path).read_text()
    start = re.search(rf"(?m)^\s*cell \({cell}\) {{", text)
    if not start:
        raise InputError(f"{path} has no cell {cell}")
    following = re.search(r"(?m)^\s*cell \(", text[start.end():])
    block = text[start.end():start.end() + following.start()] if following else text[start.end():]
    found = re.findall(rf"(?s)pin \({pin}\) {{[^}}]*?capacitance : ([^;]+);", block)
    if len(found) != 1:
        raise InputError(f"{path}: {cell} gives {pin} {len(found)} capacitances, not one")
    return _number(found[0], f"{path} {cell}/{pin}") * 1e3


def liberty_file(corner):
    found = sorted((ROOT / "lib").glob(f"odlay_{corner}_*.lib"))
    if len(found) != 1:
        raise InputError(f"{len(found)} Liberty files of {corner} in {ROOT / 'lib'}, not one")
    return found[0]


def step_capacitance(run, cell):
    """Charge into the cell's VBN over a step in series with the bias reference, over the rise of the pin."""
    ports, pairs = {"DLY1": ("AP AN YP YN", ["A"]), "CM42_COUT": ("X0P X0N X1P X1N X2P X2N CP CN", ["X0", "X1", "X2"])}[cell]
    inputs = "".join(f"v{pair}p {pair}P 0 {{vdd}}\nv{pair}n {pair}N 0 {{vdd-0.3}}\n" for pair in pairs)
    charge, swing = simulate(run, f"""
vsupply VDD 0 {{vdd}}
iref VDD IREF 10u
xbias IREF VBNF VDD 0 BIASREF
vstep VBNF VBN PWL(0 0 1n 0 2n {-STEP})
{inputs}xdut {ports} VBN VDD 0 {cell}
.control
tran 10p 12n
let into = i(vstep)
meas tran charge_fc integ into from=1n to=12n
meas tran before find v(vbn) at=1n
meas tran after find v(vbn) at=12n
let charge = charge_fc * 1e15
let swing = (after - before) * 1e3
print charge swing
.endc
""", f"bias_pin_{cell.lower()}", "charge", "swing")
    if swing <= 0:
        raise InputError(f"VBN of {cell} did not rise with the step ({swing:.3f} mV)")
    return charge / swing * 1e3


def main(paths):
    figures, folders = load(paths)
    failures, lines = [], []
    for bench, cell in CELLS.items():
        for corner in sorted(figures):
            try:
                run = run_folder(folders, bench, corner)
            except InputError:
                continue
            good, text = judge(liberty_capacitance(liberty_file(corner), cell, "VBN"), step_capacitance(run, cell))
            (lines if good else failures).append(f"{cell} {corner}: {text}")
    if not lines and not failures:
        raise InputError("no run of dly1 or cout to take the models and cells from")
    return finish(failures, lines)


if __name__ == "__main__":
    command(main)
