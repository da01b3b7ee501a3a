#!/usr/bin/env python3

from figures import command, corners_of, finish, load, load_resistance, need, run_folder

TOLERANCE = 0.06


def judge(swing_mv, tail_ua, load_ohm):
    expected = tail_ua * load_ohm * 1e-3
    error = swing_mv / expected - 1
    return abs(error) <= TOLERANCE, f"swing {swing_mv:.1f} mV, tail times load {expected:.1f} mV ({error:+.1%})"


def main(paths):
    figures, folders = load(paths)
    corners = corners_of(figures, "dly1")
    failures, lines = [], []
    for corner in corners:
        swings, errors = need(figures, corner, "dly1.swing_mv", "dly1.tail_err_pct")
        tail_ua = 40 * (1 + sum(errors) / len(errors) / 100)
        load_ohm = load_resistance(run_folder(folders, "dly1", corner))
        for swing_mv in swings:
            good, text = judge(swing_mv, tail_ua, load_ohm)
            (lines if good else failures).append(f"{corner}: {text}")
    return finish(failures, lines)


if __name__ == "__main__":
    command(main)
