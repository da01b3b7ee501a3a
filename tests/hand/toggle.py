#!/usr/bin/env python3
import math

from figures import command, corners_of, finish, load, load_resistance, need, node_capacitance, run_folder

FACTOR = 1.4

# A first-order node driven by a square wave swings tanh(h / 2 tau) of its DC
# swing, with h the half period, so 80 % takes a rate of 1 / (2 ln 9 tau).
SETTLING = 2 * math.log(9)


def judge(toggle_ghz, load_ohm, node_f):
    expected = 1e-9 / (SETTLING * load_ohm * node_f)
    ratio = toggle_ghz / expected
    return 1 / FACTOR <= ratio <= FACTOR, f"toggle {toggle_ghz:.2f} GHz, 1 / (2 ln 9 R C) {expected:.2f} GHz (ratio {ratio:.2f})"


def main(paths):
    figures, folders = load(paths)
    corners = corners_of(figures, "dly1")
    failures, lines = [], []
    for corner in corners:
        rates, = need(figures, corner, "dly1.toggle_ghz")
        run = run_folder(folders, "dly1", corner)
        load_ohm, node_f = load_resistance(run), node_capacitance(run)
        for toggle_ghz in rates:
            good, text = judge(toggle_ghz, load_ohm, node_f)
            (lines if good else failures).append(f"{corner}: {text}")
    return finish(failures, lines)


if __name__ == "__main__":
    command(main)
