#!/usr/bin/env python3
# The kit's KLayout LVS deck on each cell alone and on the routed block, against the kit-form schematics

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

CELLS = ["TAP", "FILL", "BIASREF", "DLY1", "CM42_COUT", "CM2CMOS", "FILL_PAIR", "ROWS2", "CENTRAL4"]
BLOCK = ("central", Path("build/block/central.gds"), Path("build/kitlvs/central.kit.cdl"))
DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs"
MATCH = "Congratulations! Netlists match."
DIFFER = "ERROR : Netlists don't match"


class Failed(Exception):
    pass


def entries(lvsdb_text):
    """The comparer's errors and warnings in a KLayout LVS report, in its own words."""
    found = re.findall(r"M\((E|W) B\('((?:[^'\\]|\\.)*)'\)\)", lvsdb_text)
    return [(kind, re.sub(r"\\(.)", r"\1", text)) for kind, text in found]


def verdict(output):
    if MATCH in output:
        return "match"
    if DIFFER in output:
        return "differs"
    return None


def run(deck, name, gds, schematic, out):
    for path in (gds, schematic):
        if not path.exists():
            raise Failed(f"{name}: {path} is missing")
    out.mkdir(parents=True, exist_ok=True)
    report, log = out / f"{name}.lvsdb", out / f"{name}.log"
    for stale in (report, log):
        stale.unlink(missing_ok=True)
    command = [
        "klayout", "-b", "-r", str(deck),
        "-rd", f"input={gds.resolve()}",
        "-rd", f"topcell={name}",
        "-rd", f"schematic={schematic.resolve()}",
        "-rd", f"report={report.resolve()}",
        "-rd", f"target_netlist={(out / f'{name}_extracted.cir').resolve()}",
        "-rd", "run_mode=deep",
        "-rd", f"log={log.resolve()}",
    ]
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (out / f"{name}.out").write_text(output)
    found = verdict(output)
    if result.returncode != 0 or found is None or not report.exists():
        raise Failed(f"{name}: the deck gave no verdict (exit {result.returncode}); see {out / f'{name}.out'}")
    deck_time = re.search(r"LVS Total Run time ([0-9.]+) seconds", output)
    if not deck_time:
        raise Failed(f"{name}: the deck printed no run time; see {out / f'{name}.out'}")
    words = entries(report.read_text())
    if found == "match" and any(kind == "E" for kind, _ in words):
        raise Failed(f"{name}: a match with errors in {report}")
    return found, words, seconds, float(deck_time.group(1))


def fresh(cells):
    """The committed kit-form schematics must be the ones just generated."""
    for name in cells:
        committed, built = Path(f"cells/{name}.kit.cdl"), Path(f"build/cdl/{name}.kit.cdl")
        if not committed.exists() or not built.exists():
            raise Failed(f"{name}: {committed} or {built} is missing")
        if committed.read_text() != built.read_text():
            raise Failed(f"{committed} differs from {built}; run make kit-cdl")


def main(argv):
    parser = argparse.ArgumentParser(description="Run the kit's LVS deck on every cell alone and on the routed block.")
    parser.add_argument("--out", type=Path, default=Path("build/kitlvs"))
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        print("kit_lvs: PDK_ROOT is not set", file=sys.stderr)
        return 1
    deck = Path(os.environ["PDK_ROOT"]) / DECK

    runs = [(name, Path(f"build/gds/{name}.gds"), Path(f"cells/{name}.kit.cdl")) for name in CELLS] + [BLOCK]
    rows = []
    try:
        if not deck.exists():
            raise Failed(f"the kit's deck {deck} is missing")
        fresh(CELLS)
        for name, gds, schematic in runs:
            found, words, seconds, deck_seconds = run(deck, name, gds, schematic, args.out / name)
            said = "; ".join(f"{text} ({'error' if kind == 'E' else 'warning'})" for kind, text in words) or "none"
            rows.append(f"| {name} | {found} | {said} | {seconds:.1f} s | {deck_seconds:.1f} s |")
            print(rows[-1], flush=True)
    except (Failed, OSError) as error:
        print(f"kit_lvs: {error}", file=sys.stderr)
        return 1

    table = "| Run | Result | The report's errors and warnings | Wall time | Deck's run time |\n|---|---|---|---|---|\n"
    table += "\n".join(rows) + "\n"
    (args.out / "results.md").write_text(table)
    matched = sum(" | match | " in row for row in rows)
    print(f"{matched} of {len(rows)} runs match; the table is in {args.out / 'results.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
