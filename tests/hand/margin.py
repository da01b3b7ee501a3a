#!/usr/bin/env python3

from figures import (InputError, cell_devices, command, corners_of, deck_value, finish, load, load_drops, need,
                     pair_tails, run_folder, tail_units)

CELL = "CM42_COUT"
SUMMING = ("sp", "sn")
TOLERANCE = 0.15


def one_unit(plus_drops, minus_drops):
    """Least difference of the summing nodes at a code of one unit, from each load's drop at one and two pairs' current.

    With two pairs high the minus load carries two pair currents and the plus
    load one, and the other way round with one pair high.
    """
    return min(minus_drops[1] - plus_drops[0], plus_drops[1] - minus_drops[0])


def judge(margin_mv, expected_mv):
    ratio = margin_mv / expected_mv
    good = abs(ratio - 1) <= TOLERANCE
    return good, f"margin {margin_mv:.1f} mV, switch current times summing load {expected_mv:.1f} mV (ratio {ratio:.2f})"


def switch_current(run, errors):
    """One input pair's current, in A, from the bench's tail error and the netlist's unit counts."""
    devices = cell_devices(run, CELL)
    counts = set(pair_tails(devices, SUMMING).values())
    if len(counts) != 1:
        raise InputError(f"the input pairs of {CELL} have unequal tails: {sorted(counts)} units")
    units = sum(tail_units(devices).values())
    reference = deck_value(run, r"^iref\s+\S+\s+\S+\s+(\S+)", "the reference current")
    nominal = deck_value(run, r"i\(vground\)\s*/\s*([-+.\w]+)", "the nominal tail current")

    # A tail error against a stale constant would be meaningless.
    if abs(nominal / (units * reference) - 1) > 0.01:
        raise InputError(f"{run / 'run.sp'} takes {nominal * 1e6:.1f} uA as the tail, "
                         f"but {CELL} has {units} units of {reference * 1e6:.1f} uA")
    return counts.pop() * reference * (1 + sum(errors) / len(errors) / 100)


def main(paths):
    figures, folders = load(paths)
    corners = corners_of(figures, "cout")
    failures, lines = [], []
    for corner in corners:
        margins, errors = need(figures, corner, "cout.margin_mv", "cout.tail_err_pct")
        run = run_folder(folders, "cout", corner)
        current = switch_current(run, errors)
        plus, minus = (load_drops(run, CELL, node, [current, 2 * current]) for node in SUMMING)
        expected_mv = one_unit(plus, minus) * 1e3
        for margin_mv in margins:
            good, text = judge(margin_mv, expected_mv)
            (lines if good else failures).append(f"{corner}: {text}, pair {current * 1e6:.2f} uA")
    return finish(failures, lines)


if __name__ == "__main__":
    command(main)
