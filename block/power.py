#!/usr/bin/env python3
"""OpenSTA's power report of the block's netlist with each Liberty file given.

A flow reads power from the Liberty as well as timing, and OpenSTA 3.1.0 aborts report_power on an
energy table that it cannot read, while it still exits 0. This check runs report_power on
block/central.v with every signal input switching at one transition a nanosecond (IREF and the bias
line held), prints the four totals, and fails on any error or critical message, on a report without
its total line, and on a missing tool or file.
"""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", re.M)
BAD = re.compile(r"^(Error|Critical)\b.*$", re.M)
NUMBER = re.compile(r"^-?\d+(\.\d+)?(e[-+]?\d+)?$", re.I)

SCRIPT = """read_liberty {lib}
read_verilog {netlist}
link_design {top}
set_power_activity -input -density {density} -duty 0.5
set_power_activity -input_ports [get_ports {{IREF VBN}}] -density 0 -duty 0
set_power_activity -pins [get_pins -hierarchical */VBN] -density 0 -duty 0
report_power
"""


def judge(text):
    """(totals in W as internal, switching, leakage, total, or None; problems) of a report's text."""
    problems = [m[0] for m in BAD.finditer(text)]
    totals = TOTAL.findall(text)
    if len(totals) != 1:
        problems.append(f"{len(totals)} total lines in the report, where one was expected")
        return None, problems
    if not all(NUMBER.match(v) for v in totals[0]):
        problems.append(f"an unparsed total line: {totals[0]}")
        return None, problems
    return tuple(float(v) for v in totals[0]), problems


def run(lib, netlist, top, density):
    """The text that sta printed for one Liberty file, with an error line if it exited non-zero."""
    sta = shutil.which("sta")
    if sta is None:
        raise RuntimeError("sta is not on the path")
    for path in (lib, netlist):
        if not Path(path).is_file():
            raise RuntimeError(f"{path}: no such file")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "power.tcl"
        script.write_text(SCRIPT.format(lib=Path(lib).resolve(), netlist=Path(netlist).resolve(), top=top, density=density))
        done = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        text += f"\nError: sta exited with {done.returncode}\n"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("libs", nargs="+", help="Liberty files, one report each")
    parser.add_argument("--netlist", default=str(ROOT / "block" / "central.v"))
    parser.add_argument("--top", default="central")
    parser.add_argument("--density", type=float, default=1.0, help="transitions a nanosecond on each signal input")
    args = parser.parse_args(argv)
    failed = False
    for lib in args.libs:
        try:
            totals, problems = judge(run(lib, args.netlist, args.top, args.density))
        except (RuntimeError, subprocess.TimeoutExpired) as error:
            totals, problems = None, [str(error)]
        name = Path(lib).name
        if totals:
            internal, switching, leakage, total = (v * 1e3 for v in totals)
            print(f"{name}: internal {internal:.3f} mW, switching {switching:.3f} mW, "
                  f"leakage {leakage:.3f} mW, total {total:.3f} mW")
        for problem in problems:
            print(f"{name}: {problem}", file=sys.stderr)
        failed |= bool(problems) or totals is None
    print("power: fail" if failed else "power: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
