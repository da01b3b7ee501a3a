#!/usr/bin/env python3

from figures import command, corners_of, finish, load, need, run_folder, simulate

# The extracted BIASREF adds only wiring to the bare unit device, so the two agree closely.
TOLERANCE = 0.03


def judge(unit_min_ua, unit_max_ua, low_ua, high_ua):
    """The bench's least and greatest unit current against the bare device's range, whatever its order."""
    low, high = min(low_ua, high_ua), max(low_ua, high_ua)
    errors = (unit_min_ua / low - 1, unit_max_ua / high - 1)
    good = all(abs(error) <= TOLERANCE for error in errors)
    return good, f"unit {unit_min_ua:.3f} to {unit_max_ua:.3f} uA, bare device {low:.3f} to {high:.3f} uA"


def bare_range(run):
    """Drain current of a unit device mirrored from a diode-connected unit fed 10 uA, at 0.3 and 0.8 V."""
    return simulate(run, """
vsupply VDD 0 {vdd}
iref VDD GATE 10u
xdiode GATE GATE 0 0 sg13_lv_nmos w=2u l=2u ng=1
vlow LOW 0 0.3
vhigh HIGH 0 0.8
xlow LOW GATE 0 0 sg13_lv_nmos w=2u l=2u ng=1
xhigh HIGH GATE 0 0 sg13_lv_nmos w=2u l=2u ng=1
.control
op
let low_ua = -i(vlow) * 1e6
let high_ua = -i(vhigh) * 1e6
print low_ua high_ua
.endc
""", "unit", "low_ua", "high_ua")


def main(paths):
    figures, folders = load(paths)
    corners = corners_of(figures, "biasref")
    failures, lines = [], []
    for corner in corners:
        lows, highs = need(figures, corner, "biasref.unit_min_ua", "biasref.unit_max_ua")
        low_ua, high_ua = bare_range(run_folder(folders, "biasref", corner))
        good, text = judge(min(lows), max(highs), low_ua, high_ua)
        (lines if good else failures).append(f"{corner}: {text}")
    return finish(failures, lines)


if __name__ == "__main__":
    command(main)
