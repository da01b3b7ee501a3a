#!/usr/bin/env python3

from figures import command, corners_of, finish, load, need

# The tail's drain sits inside the biasref bench's sweep, so four units bound it.
SLACK = 0.01


def judge(tail_err_pct, unit_min_ua, unit_max_ua):
    tail_ua = 40 * (1 + tail_err_pct / 100)
    low, high = 4 * unit_min_ua * (1 - SLACK), 4 * unit_max_ua * (1 + SLACK)
    return low <= tail_ua <= high, f"tail {tail_ua:.2f} uA, four units {low:.2f} to {high:.2f} uA"


def main(paths):
    figures, _ = load(paths)
    corners = corners_of(figures, "dly1", "biasref")
    failures, lines = [], []
    for corner in corners:
        errors, lows, highs = need(figures, corner, "dly1.tail_err_pct", "biasref.unit_min_ua", "biasref.unit_max_ua")
        for tail_err_pct in errors:
            good, text = judge(tail_err_pct, min(lows), max(highs))
            (lines if good else failures).append(f"{corner}: {text}")
    return finish(failures, lines)


if __name__ == "__main__":
    command(main)
