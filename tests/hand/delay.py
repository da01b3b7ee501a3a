#!/usr/bin/env python3

from figures import command, corners_of, finish, load, load_resistance, need, node_capacitance, run_folder

FACTOR = 1.3


def judge(delay_ps, load_ohm, node_f):
    expected = 0.69 * load_ohm * node_f * 1e12
    ratio = delay_ps / expected
    return 1 / FACTOR <= ratio <= FACTOR, f"delay {delay_ps:.1f} ps, 0.69 R C {expected:.1f} ps (ratio {ratio:.2f})"


def main(paths):
    figures, folders = load(paths)
    corners = corners_of(figures, "dly1")
    failures, lines = [], []
    for corner in corners:
        delays, = need(figures, corner, "dly1.delay_ps")
        run = run_folder(folders, "dly1", corner)
        load_ohm, node_f = load_resistance(run), node_capacitance(run)
        for delay_ps in delays:
            good, text = judge(delay_ps, load_ohm, node_f)
            (lines if good else failures).append(f"{corner}: {text}, R {load_ohm:.0f} Ohm, C {node_f * 1e15:.2f} fF")
    return finish(failures, lines)


if __name__ == "__main__":
    command(main)
