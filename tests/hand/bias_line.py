#!/usr/bin/env python3

from figures import command, corners_of, finish, load, need, run_folder, simulate

TOLERANCE = 0.1

# A FILL schematic has no devices, so both methods give zero there.
FLOOR_FF = 0.01


def judge(line_ff, admittance_ff):
    bound = TOLERANCE * max(abs(line_ff), abs(admittance_ff)) + FLOOR_FF
    return abs(line_ff - admittance_ff) <= bound, f"bias line {line_ff:.4f} fF, from its admittance {admittance_ff:.4f} fF"


def admittance(run):
    """Capacitance of the bias line across one FILL, from its admittance at 100 MHz."""
    line_ff, = simulate(run, """
vsupply VDD 0 {vdd}
vbias VBN 0 DC 0.5 AC 1
xfill VBN VDD 0 FILL
.control
ac lin 1 100meg 100meg
let line_ff = real(imag(-i(vbias)) / (2 * pi * 100e6) * 1e15)
print line_ff
.endc
""", "line", "line_ff")
    return line_ff


def main(paths):
    figures, folders = load(paths)
    corners = corners_of(figures, "fill")
    failures, lines = [], []
    for corner in corners:
        values, = need(figures, corner, "fill.vbn_ff")
        second = admittance(run_folder(folders, "fill", corner))
        for line_ff in values:
            good, text = judge(line_ff, second)
            (lines if good else failures).append(f"{corner}: {text}")
    return finish(failures, lines)


if __name__ == "__main__":
    command(main)
