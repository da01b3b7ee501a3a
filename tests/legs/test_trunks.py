"""The hand check of the leg figure: two parallel Metal1 trunks of 50 and 52 um, 0.21 um wide and
0.21 um apart over bare substrate, drawn by trunks_gds.py, extracted by signoff extract as it
extracts the cells, and measured by benches/legs.py, against a hand calculation from the Metal1
values of the kit's Magic extraction rules, as "Hand check with two trunks" in "Mismatch" gives it."""

import os
import re
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "legs" / "hand"
CASES = ROOT / "tests" / "cases" / "legs"
SHORT_UM, LONG_UM, WIDTH_UM, SPACE_UM = 50.0, 52.0, 0.21, 0.21
# a factor of 2 anywhere is far outside
TOLERANCE = 0.2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)"

CONFIGURATION = """# scratch configuration of the hand check, written by tests/legs/test_trunks.py
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["TRUNKS"]
layout = "build/legs/hand/TRUNKS.gds"
schematic = "tests/cases/legs/TRUNKS.cdl"
verilog = ""

[[cell]]
name = "TRUNKS"
row = false
"""


def metal1_values():
    """Metal1's area, fringe and sidewall values in the nominal variant of the kit's Magic rules."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    lines = path.read_text().split("\n")
    start = lines.index("variants ()")
    end = next(n for n in range(start + 1, len(lines)) if lines[n].startswith("variants"))
    section = "\n".join(lines[start:end])

    def value(pattern):
        found = re.findall(rf"(?m)^\s*{pattern}\s*$", section)
        if len(found) != 1:
            raise AssertionError(f"{path.name} has {len(found)} lines '{pattern}' in its nominal variant")
        return found[0]

    area = float(value(rf"defaultareacap\s+allm1\s+metal1\s+({NUMBER})"))
    fringe = float(value(rf"defaultperimeter\s+allm1\s+metal1\s+({NUMBER})"))
    sidewall, offset = map(float, value(rf"defaultsidewall\s+allm1\s+metal1\s+({NUMBER})\s+({NUMBER})"))
    return area, fringe, sidewall, offset


def hand_calculation():
    """Each trunk's capacitance in fF and the imbalance in %. The facing edges are taken as fully
    shielded from the substrate along their common length, and open beyond it."""
    area, fringe, sidewall, offset = metal1_values()
    coupling = sidewall / (SPACE_UM + offset) * SHORT_UM

    def trunk(length):
        beyond = length - SHORT_UM
        return (area * WIDTH_UM * length + fringe * length + fringe * 2 * WIDTH_UM
                + fringe * beyond + coupling) / 1000

    short, long = trunk(SHORT_UM), trunk(LONG_UM)
    return short, long, (long - short) / ((long + short) / 2) * 100


def run(arguments):
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise AssertionError(f"{' '.join(map(str, arguments))} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


class Trunks(unittest.TestCase):
    def test_extracted_figure_against_the_hand_calculation(self):
        for tool in ("klayout", "signoff"):
            self.assertTrue(shutil.which(tool), f"{tool} is not on the PATH")
        self.assertIn("PDK_ROOT", os.environ, "PDK_ROOT is not set")
        FOLDER.mkdir(parents=True, exist_ok=True)
        netlist = ROOT / "build" / "extracted" / "TRUNKS.spice"
        netlist.unlink(missing_ok=True)
        gds = FOLDER / "TRUNKS.gds"
        run(["klayout", "-b", "-r", "tests/legs/trunks_gds.py", "-rd", f"out={gds}", "-rd", f"short={SHORT_UM}",
             "-rd", f"long={LONG_UM}", "-rd", f"width={WIDTH_UM}", "-rd", f"space={SPACE_UM}"])
        configuration = FOLDER / "trunks.toml"
        configuration.write_text(CONFIGURATION)
        run(["signoff", "extract", str(configuration.relative_to(ROOT)), "TRUNKS"])
        shown = run([sys.executable, "benches/legs.py", "TRUNKS", "--netlist", str(netlist), "--cells", str(CASES)])
        found = dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", shown))
        short, long, percent = hand_calculation()
        report = (f"extracted A {found['a_ff']:.4f} fF, B {found['b_ff']:.4f} fF, {found['imbalance_pct']:.3f} %; "
                  f"hand calculation A {short:.4f} fF, B {long:.4f} fF, {percent:.3f} %")
        print(f"\n{report}", file=sys.stderr)
        for measured, expected in ((found["a_ff"], short), (found["b_ff"], long), (found["imbalance_pct"], percent)):
            self.assertLessEqual(abs(measured - expected), TOLERANCE * expected, report)


if __name__ == "__main__":
    unittest.main()
