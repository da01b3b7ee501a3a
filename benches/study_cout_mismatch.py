#!/usr/bin/env python3
"""CM42_COUT's input offset (X0 deciding) under mismatch of one group of devices at a time.

Every device outside the group is simulated with mm_ok=0, the kit models' switch for their
mismatch terms. Usage: study_cout_mismatch.py [SAMPLES], run from the project's root.
"""

import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/study/cout_mismatch"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# device name patterns of CM42_COUT.cdl, group by group
GROUPS = {
    "input switches": r"XS[PN]\d",
    "input tails": r"XT[012]",
    "summing loads": r"RLS[PN]",
    "first stage": r"XT3|XR3|RLQ",
    "second stage": r"XT4|XR4|RLC",
}

BENCH = """
vsupply VDD 0 1.2
iref VDD IREF 10u
xbias IREF VBN VDD 0 BIASREF
vcm CM 0 1.05
vdiff D 0 0
ex0p X0P CM D 0 0.5
ex0n X0N CM D 0 -0.5
vx1p X1P 0 1.2
vx1n X1N 0 0.9
vx2p X2P 0 0.9
vx2n X2N 0 1.2
xdut X0P X0N X1P X1N X2P X2N CP CN VBN VDD 0 CM42_COUT
xload CP CN ZP ZN VBN VDD 0 DLY1
.control
set num_threads=1
set low = -0.15
set high = 0.15
repeat 14
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdiff dc = $middle
  op
  let output = v(cp) - v(cn)
  if output gt 0
    set high = $middle
  else
    set low = $middle
  end
end
let offset_mv = ($low + $high) / 2 * 1e3
print offset_mv
.endc
.end
"""


def subcircuit(cell, pattern):
    """A cell's CDL for ngspice, with mismatch only on devices whose name matches."""
    lines = []
    for line in (ROOT / f"cells/{cell}.cdl").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        kind = words[0][0].upper()
        if kind not in "XR":
            lines.append(line)
            continue
        on = 1 if pattern and re.match(pattern, words[0]) else 0
        if kind == "R":
            sizes = dict(w.split("=", 1) for w in words if w.startswith(("l=", "w=")))
            body = re.search(r"\$SUB=(\S+)", line)
            if "$[rppd]" not in line or not body or set(sizes) != {"l", "w"}:
                raise SystemExit(f"{cell}: can't read {line!r}")
            line = f"X{words[0]} {words[1]} {words[2]} {body[1]} rppd l={sizes['l']} w={sizes['w']}"
        lines.append(f"{line} mm_ok={on}")
    return "\n".join(lines)


def offset(group, pattern, seed):
    folder = WORK / f"{group.replace(' ', '_')}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = [
        f"CM42_COUT offset, mismatch of {group}, sample {seed}",
        f".lib {KIT}/models/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {KIT}/models/cornerRES.lib res_typ_mismatch",
        f".option seed={seed}",
        ".temp 25",
        subcircuit("BIASREF", None),
        subcircuit("DLY1", None),
        subcircuit("CM42_COUT", pattern),
        BENCH,
    ]
    (folder / "study.sp").write_text("\n".join(deck))
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    run = subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    found = re.findall(r"^offset_mv = (\S+)", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1 or re.search(r"error", run.stdout + run.stderr, re.I):
        raise SystemExit(f"{folder}: ngspice failed, see its output there")
    (folder / "study.log").write_text(run.stdout)
    return float(found[0])


def main():
    samples = int(sys.argv[1]) if len(sys.argv) > 1 else 200
    groups = dict(GROUPS, **{"all devices": "|".join(GROUPS.values())})
    with ThreadPoolExecutor(os.cpu_count()) as pool:
        for group, pattern in groups.items():
            values = list(pool.map(lambda seed: offset(group, pattern, seed), range(1, samples + 1)))
            sigma = statistics.pstdev(values)
            print(f"{group:15} sigma {sigma:5.1f} mV, 3 sigma {3 * sigma:5.1f} mV, mean {statistics.mean(values):5.1f} mV, {samples} samples")


if __name__ == "__main__":
    main()
