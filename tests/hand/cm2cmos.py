#!/usr/bin/env python3

from figures import InputError, _number as number_of, command, corners_of, finish, load, log_values, need, rerun, run_folder, simulate

# Twenty units in the pre-stage's tail and twelve in the converter's. With AP high at ss the
# converter's tail node sits under the biasref bench's sweep, so the units are simulated again at
# each tail's own drain voltage. A bare unit device against BIASREF's extracted one agrees within
# the tolerance of the unit check.
UNITS = {"ptail": 20, "ctail": 12}
NOMINAL_UA = 10 * sum(UNITS.values())
TOLERANCE = 0.03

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


def judge_tail(tail_err_pct, expected_ua):
    """The bench's ground current with AP high against the units at their drain voltages and the inverter."""
    tail_ua = NOMINAL_UA * (1 + tail_err_pct / 100)
    good = expected_ua > 0 and abs(tail_ua / expected_ua - 1) <= TOLERANCE
    return good, f"ground {tail_ua:.1f} uA with AP high, units at their drains and the inverter {expected_ua:.1f} uA"


def tail_levels(run):
    """Each tail node's voltage and the inverter copy's current, 1.95 ns after AP rises, as the bench reads them."""
    control = """.control
tran 1p 2.2n 0 1p
meas tran ptail find v(xdut.ptail) at=2.15n
meas tran ctail find v(xdut.ctail) at=2.15n
meas tran inverter find i(vcopy) at=2.15n
.endc"""
    work = rerun(run, control, "cm2cmos_tails")
    return log_values(work / "run.log", "ptail", "ctail", "inverter")


def unit_currents(run, voltages):
    """Drain current of a unit device mirrored from a diode-connected unit fed 10 uA, at each drain voltage, in uA."""
    lines = ["vsupply VDD 0 {vdd}", "iref VDD GATE 10u", "xdiode GATE GATE 0 0 sg13_lv_nmos w=2u l=2u ng=1"]
    names = []
    for index, volts in enumerate(voltages):
        lines.append(f"vdrain{index} DRAIN{index} 0 {volts:.6f}")
        lines.append(f"xunit{index} DRAIN{index} GATE 0 0 sg13_lv_nmos w=2u l=2u ng=1")
        names.append(f"unit{index}_ua")
    control = [".control", "op", *(f"let unit{i}_ua = -i(vdrain{i}) * 1e6" for i in range(len(voltages))),
               f"print {' '.join(names)}", ".endc"]
    return simulate(run, "\n".join(lines + control), "cm2cmos_units", *names)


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
        errors, delays, rates = need(figures, corner, "cm2cmos.tail_err_pct", "cm2cmos.delay_ps", "cm2cmos.toggle_ghz")
        run = run_folder(folders, "cm2cmos", corner)
        printed = log_values(run / "run.log", "delay_rise_ps", "delay_fall_ps")

        ptail, ctail, inverter = tail_levels(run)
        units = unit_currents(run, [ptail, ctail])
        expected_ua = UNITS["ptail"] * units[0] + UNITS["ctail"] * units[1] + inverter * 1e6
        for tail_err_pct in errors:
            good, text = judge_tail(tail_err_pct, expected_ua)
            (lines if good else failures).append(f"{corner}: {text} (tails at {ptail:.3f} and {ctail:.3f} V)")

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
