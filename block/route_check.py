#!/usr/bin/env python3
# Fails a detailed-routing log that ends with a violation or names a pin without access
import re
import sys
from pathlib import Path

ACCESS = re.compile(r"^\[(WARNING|ERROR) DRT-\d+\].*\baccess.*$", re.I | re.M)
COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)


def judge(text):
    """(passed, what to print) for the text of a routing log."""
    problems = [match[0] for match in ACCESS.finditer(text)]
    counts = COUNT.findall(text)
    if not counts:
        problems.append("no violation count: detailed routing did not finish")
    elif int(counts[-1]) != 0:
        problems.append(f"{counts[-1]} violations after the last iteration")
    last = counts[-1] if counts else "none"
    return not problems, [f"detailed-routing violations: {last}"] + problems


def main(paths):
    if not paths:
        print("usage: route_check.py LOG ...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        if not Path(path).is_file():
            print(f"{path}: no such file", file=sys.stderr)
            failed = True
            continue
        passed, lines = judge(Path(path).read_text(errors="replace"))
        for line in lines:
            print(f"{path}: {line}", file=sys.stdout if passed else sys.stderr)
        failed |= not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
