#!/usr/bin/env python3

from figures import InputError, _number as number_of, command, corners_of, finish, load, log_values, need, rerun, run_folder

# The tail's drain sits inside the biasref bench's sweep, so two units bound it.
UNITS = 2
SLACK = 0.01

# The rerun finds its crossings on a finer time step than the bench, by
# interpolation of its own, so the two agree to a picosecond or two.
EDGE_PS = 3.0

# The bench's bisection ends within about 1 % above the rate that it prints.
BELOW = 0.98
ABOVE = 1.25

# Half as many periods again as the bench, to show that it let Y settle.
PERIODS = 24

WAVEFORM = """.control
set wr_singlescale
set wr_vecnames
{analysis}
wrdata {file} v(ap) v(an) v(y) v(vdd)
.endc"""


def judge_tail(tail_err_pct, unit_min_ua, unit_max_ua):
    tail_ua = 10 * UNITS * (1 + tail_err_pct / 100)
    low, high = UNITS * unit_min_ua * (1 - SLACK), UNITS * unit_max_ua * (1 + SLACK)
    return low <= tail_ua <= high, f"tail {tail_ua:.2f} uA, two units {low:.2f} to {high:.2f} uA"


def judge_delay(printed, measured, delay_ps):
    """Failures of the bench's (rise, fall) against the rerun's, and of its worst against the slower edge."""
    failures = []
    for edge, bench, rerun_ps in zip(("rise", "fall"), printed, measured):
        if not abs(bench - rerun_ps) <= EDGE_PS:
            failures.append(f"{edge} delay {bench:.1f} ps, rerun {rerun_ps:.1f} ps")
    if not abs(delay_ps - max(printed)) <= 0.01:
        failures.append(f"delay_ps {delay_ps:.2f} ps is not the slower edge of {printed[0]:.2f} and {printed[1]:.2f} ps")
    return failures


def judge_toggle(full_below, full_above):
    if not full_below:
        return False, f"Y is not rail to rail at {BELOW} of the printed rate"
    if full_above:
        return False, f"Y is still rail to rail at {ABOVE} times the printed rate"
    return True, f"Y is rail to rail at {BELOW} of the printed rate and not at {ABOVE} times it"


def read_waveform(path):
    """{name: [values]} of a wrdata file with vector names and one time column."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise InputError(f"{path}: no header of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise InputError(f"{path}:{number}: {len(words)} values, not {len(names)}")
        for name, word in zip(names, words):
            columns[name].append(number_of(word, f"{path}:{number}"))
    if len(columns["time"]) < 2:
        raise InputError(f"{path}: no waveform")
    return columns


def crossings(times, values):
    """(time, +1 rising or -1 falling) of each zero crossing, by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), 1 if after >= 0 else -1))
    return found


def edge_delays(columns):
    """(rise, fall) in ps, from the first input crossing of each direction to the next crossing of Y at half the supply."""
    for name in ("time", "v(ap)", "v(an)", "v(y)", "v(vdd)"):
        if name not in columns:
            raise InputError(f"the waveform has no {name}")
    times = columns["time"]
    inputs = crossings(times, [p - n for p, n in zip(columns["v(ap)"], columns["v(an)"])])
    outputs = crossings(times, [y - rail / 2 for y, rail in zip(columns["v(y)"], columns["v(vdd)"])])
    delays = {}
    for when, direction in inputs:
        if direction in delays:
            continue
        following = [(time, sense) for time, sense in outputs if time > when]
        if not following:
            raise InputError(f"Y does not cross after the input at {when * 1e9:.3f} ns")
        time, sense = following[0]
        if sense != direction:
            raise InputError(f"Y {'falls' if sense < 0 else 'rises'} after AP {'rises' if direction > 0 else 'falls'}"
                             f" at {when * 1e9:.3f} ns")
        delays[direction] = (time - when) * 1e12
    if sorted(delays) != [-1, 1]:
        raise InputError("the input does not cross both ways")
    return delays[1], delays[-1]


def full_swing(columns, start, stop):
    """Whether Y comes within 10 % of each rail between two times."""
    window = [(y, rail) for time, y, rail in zip(columns["time"], columns["v(y)"], columns["v(vdd)"]) if start <= time <= stop]
    if not window:
        raise InputError(f"the waveform has no points from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    rail = max(rail for _, rail in window)
    return max(y for y, _ in window) >= 0.9 * rail and min(y for y, _ in window) <= 0.1 * rail


def rerun_edges(run):
    analysis = "tran 0.5p 4.2n 0 0.5p"
    work = rerun(run, WAVEFORM.format(analysis=analysis, file="edges.txt"), "cm2cmos_edges")
    return edge_delays(read_waveform(work / "edges.txt"))


def rerun_rate(run, rate, name):
    stop = 0.2e-9 + PERIODS / rate
    analysis = f"alterparam rate = {rate:.6e}\nreset\ntran {0.01 / rate:.6e} {stop:.6e} 0 {0.01 / rate:.6e}"
    work = rerun(run, WAVEFORM.format(analysis=analysis, file="toggle.txt"), name)
    return full_swing(read_waveform(work / "toggle.txt"), stop - 2 / rate, stop)


def main(paths):
    figures, folders = load(paths)
    corners = corners_of(figures, "cm2cmos")
    failures, lines = [], []
    for corner in corners:
        errors, delays, rates, lows, highs = need(figures, corner, "cm2cmos.tail_err_pct", "cm2cmos.delay_ps",
                                                  "cm2cmos.toggle_ghz", "biasref.unit_min_ua", "biasref.unit_max_ua")
        run = run_folder(folders, "cm2cmos", corner)
        printed = log_values(run / "run.log", "delay_rise_ps", "delay_fall_ps")

        for tail_err_pct in errors:
            good, text = judge_tail(tail_err_pct, min(lows), max(highs))
            (lines if good else failures).append(f"{corner}: {text}")

        measured = rerun_edges(run)
        text = (f"rise {printed[0]:.1f} ps (rerun {measured[0]:.1f}), "
                f"fall {printed[1]:.1f} ps (rerun {measured[1]:.1f})")
        for delay_ps in delays:
            found = judge_delay(printed, measured, delay_ps)
            failures += [f"{corner}: {failure}" for failure in found]
            if not found:
                lines.append(f"{corner}: delay {delay_ps:.1f} ps, {text}")

        for toggle_ghz in rates:
            below = rerun_rate(run, BELOW * toggle_ghz * 1e9, "cm2cmos_below")
            above = rerun_rate(run, ABOVE * toggle_ghz * 1e9, "cm2cmos_above")
            good, text = judge_toggle(below, above)
            (lines if good else failures).append(f"{corner}: toggle {toggle_ghz:.3f} GHz, {text}")
    return finish(failures, lines)


if __name__ == "__main__":
    command(main)
