#!/usr/bin/env python3
import re
from concurrent.futures import ThreadPoolExecutor

from figures import (InputError, command, corners_of, deck_value, finish, load, log_values, rerun, sample_counts,
                     spice_number)

# output pair and the figures that each sample's log gives
BENCHES = {"cout_mc": (("cp", "cn"), ("margin_mv", "pass", "offset_mv")),
           "dly1_mc": (("yp", "yn"), ("offset_mv",))}
FIXED = (1, 2, 3)

# The bench bisects 300 mV in 14 steps, so its figure lies within 0.01 mV of the crossing.
OFFSET_TOLERANCE = 0.2
MARGIN_TOLERANCE = 0.5

# sweep of vdiff, input swing, least output for a pass
SWEEP = (-0.15, 0.15, 1e-4)
SWING = 0.3
THRESHOLD = 0.24

# ngspice runs, one thread each
WORKERS = 4


def sample_runs(folders, bench, corner, count=None):
    """{sample: run folder} of a bench's samples at a corner, which must run from 1 without a gap."""
    for folder in folders:
        runs = {}
        for path in (folder / bench).glob(f"{corner}_sample_*"):
            if match := re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name):
                runs[int(match[1])] = path
        if runs:
            if missing := sorted(set(range(1, max(runs) + 1)) - set(runs)):
                raise InputError(f"{folder / bench} has samples up to {max(runs)}, but not {missing}")
            if count is not None and len(runs) != count:
                raise InputError(f"{folder / bench} has {len(runs)} samples at {corner}, but the table states {count}")
            if len(runs) < len(FIXED):
                raise InputError(f"{folder / bench} has {len(runs)} samples at {corner}, fewer than {len(FIXED)}")
            return runs
    raise InputError(f"no samples of {bench} at {corner} in {', '.join(map(str, folders))}")


def greatest_offset(offsets):
    """The sample of the greatest |offset|, the lowest such sample on a tie."""
    return max(sorted(offsets), key=lambda sample: abs(offsets[sample]))


def least_margin(margins):
    return min(sorted(margins), key=lambda sample: margins[sample])


def check_deck(run):
    """The seed of a mismatch sample's deck."""
    if not (run / "run.sp").is_file():
        raise InputError(f"{run / 'run.sp'}: no such file")
    if not re.search(r"(?im)^\.lib\s.*_mismatch\s*$", (run / "run.sp").read_text()):
        raise InputError(f"{run / 'run.sp'} loads no mismatch models")
    return deck_value(run, r"^\.option\s.*\bseed\s*=\s*(\d+)", "the seed")


def read_sweep(path):
    """[(differential, output)] of a sweep over SWEEP, written by wrdata."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            rows.append(tuple(float(word) for word in words))
        except ValueError:
            raise InputError(f"{path}:{number}: can't read {line!r}") from None
        if len(words) != 2:
            raise InputError(f"{path}:{number}: {len(words)} columns, not two")
    start, stop, step = SWEEP
    count = round((stop - start) / step) + 1
    if len(rows) != count or abs(rows[0][0] - start) > step / 100 or abs(rows[-1][0] - stop) > step / 100:
        raise InputError(f"{path}: {len(rows)} points, not {count} from {start} to {stop} V")
    return rows


def crossing(rows):
    """(differential, rising) where the output passes zero, between the two points about it."""
    positive = [output > 0 for _, output in rows]
    places = [index for index in range(len(rows) - 1) if positive[index] != positive[index + 1]]
    if len(places) != 1:
        raise InputError(f"the output crosses zero {len(places)} times between "
                         f"{rows[0][0] * 1e3:.0f} and {rows[-1][0] * 1e3:.0f} mV, not once")
    (x0, y0), (x1, y1) = rows[places[0]], rows[places[0] + 1]
    return x0 - y0 * (x1 - x0) / (y1 - y0), y1 > y0


def judge_offset(offset_mv, swept_mv):
    difference = swept_mv - offset_mv
    return abs(difference) <= OFFSET_TOLERANCE, \
        f"offset {offset_mv:.3f} mV, sweep {swept_mv:.3f} mV (difference {difference:+.3f} mV)"


def judge_margin(margin_mv, recomputed_mv):
    difference = recomputed_mv - margin_mv
    return abs(difference) <= MARGIN_TOLERANCE, \
        f"margin {margin_mv:.2f} mV, codes {recomputed_mv:.2f} mV (difference {difference:+.3f} mV)"


def judge_pass(passed, recomputed):
    return passed == recomputed, f"pass {passed:g}, codes {recomputed}"


def codes():
    """(code, levels of X0 X1 X2, sense of the output) of every input code, X0 as bit 0."""
    for code in range(8):
        bits = [code >> bit & 1 for bit in range(3)]
        yield code, bits, 1 if sum(bits) >= 2 else -1


def recompute(values):
    """(least margin in mV, pass) from {code: (summing difference, output difference)} in V."""
    margins, passed = [], 1
    for code, _, sense in codes():
        summing, output = values[code]
        margins.append(sense * summing * 1e3)
        if sense * output < THRESHOLD:
            passed = 0
    return min(margins), passed


def supply(run):
    """vdd of a deck, which signoff may state more than once."""
    path = run / "run.sp"
    found = {spice_number(value, path) for value in re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", path.read_text())}
    if len(found) != 1:
        raise InputError(f"{path} gives vdd as {sorted(found)}, not one value")
    return found.pop()


def levels(bit, vdd):
    return (vdd, vdd - SWING) if bit else (vdd - SWING, vdd)


def held(vdd, bits):
    """alter lines for X1 and X2 at their levels.

    We alter the sources rather than the bench's b1 and b2, so the deck is
    parsed once and the second run doesn't lean on alterparam and reset.
    """
    lines = []
    for index, bit in zip((1, 2), bits):
        plus, minus = levels(bit, vdd)
        lines += [f"alter vx{index}p dc = {plus:.6g}", f"alter vx{index}n dc = {minus:.6g}"]
    return lines


def sweep(bench, run, outputs):
    """The differential, in mV, at which the output pair crosses, and whether it rises there."""
    # X1 high and X2 low, so X0 decides
    lines = held(supply(run), (1, 0)) if bench == "cout_mc" else []
    start, stop, step = SWEEP
    control = [".control", "set num_threads=1", *lines, f"dc vdiff {start} {stop} {step}",
               f"let output = v({outputs[0]}) - v({outputs[1]})", "wrdata sweep.txt output", ".endc"]
    work = rerun(run, "\n".join(control), f"{bench}_sweep")
    if check_deck(work) != check_deck(run):
        raise InputError(f"{work / 'run.sp'} lost the seed of {run / 'run.sp'}")
    differential, rising = crossing(read_sweep(work / "sweep.txt"))
    return differential * 1e3, rising


def code_run(run):
    """{code: (summing difference, output difference)} of CM42_COUT, from one op at each code."""
    vdd = supply(run)
    control, names = [".control", "set num_threads=1"], []
    for code, bits, _ in codes():
        control += [f"alter vdiff dc = {SWING if bits[0] else -SWING}", *held(vdd, bits[1:]), "op",
                    f"let summing{code} = v(xdut.sp) - v(xdut.sn)", f"let output{code} = v(cp) - v(cn)",
                    f"print summing{code} output{code}"]
        names += [f"summing{code}", f"output{code}"]
    work = rerun(run, "\n".join(control + [".endc"]), "cout_mc_codes")
    if check_deck(work) != check_deck(run):
        raise InputError(f"{work / 'run.sp'} lost the seed of {run / 'run.sp'}")
    values = log_values(work / "run.log", *names)
    return {code: (values[2 * code], values[2 * code + 1]) for code in range(8)}


def main(paths):
    figures, folders = load(paths)
    counts = sample_counts(paths)

    # every sample's log is read before a deck is looked at
    logs = []
    for bench, (outputs, names) in BENCHES.items():
        for corner in corners_of(figures, bench):
            stated = {counts.get((corner, f"{bench}.{name}")) for name in names} - {None}
            if len(stated) > 1:
                raise InputError(f"the table gives {bench} at {corner} over {sorted(stated)} samples")
            runs = sample_runs(folders, bench, corner, stated.pop() if stated else None)
            logged = {sample: dict(zip(names, log_values(run / "run.log", *names))) for sample, run in runs.items()}
            logs.append((bench, corner, outputs, runs, logged))

    jobs = []
    for bench, corner, outputs, runs, logged in logs:
        picked = set(FIXED) | {greatest_offset({sample: values["offset_mv"] for sample, values in logged.items()})}
        kinds = [(sample, "offset") for sample in sorted(picked)]
        if bench == "cout_mc":
            kinds.append((least_margin({sample: values["margin_mv"] for sample, values in logged.items()}), "codes"))
        for sample, kind in kinds:
            check_deck(runs[sample])
            jobs.append((f"{bench} {corner} sample {sample}", kind, logged[sample], runs[sample], bench, outputs))

    def second_run(job):
        _, kind, _, run, bench, outputs = job
        return sweep(bench, run, outputs) if kind == "offset" else recompute(code_run(run))

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(second_run, jobs))

    failures, lines = [], []
    for (label, kind, values, *_), result in zip(jobs, results):
        if kind == "offset":
            swept_mv, rising = result
            good, text = judge_offset(values["offset_mv"], swept_mv)
            (lines if good else failures).append(f"{label}: {text}")
            if not rising:
                failures.append(f"{label}: the output falls through zero, but the bench's bisection takes it to rise")
        else:
            margin_mv, passed = result
            for good, text in (judge_margin(values["margin_mv"], margin_mv), judge_pass(values["pass"], passed)):
                (lines if good else failures).append(f"{label}: {text}")
    return finish(failures, lines)


if __name__ == "__main__":
    command(main)
