"""Tests of block/power.py, OpenSTA's power report of the block's netlist."""
import re
import sys
import tempfile
import unittest
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "block"))

import power  # noqa: E402

LIBS = [ROOT / "lib" / "odlay_tt_1p20V_25C.lib", ROOT / "lib" / "odlay_ss_1p08V_125C.lib"]
NETLIST = ROOT / "block" / "central.v"

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Combinational         -6.54e-04   6.96e-04   8.84e-03   8.88e-03 100.0%
----------------------------------------------------------------
Total                 -6.54e-04   6.96e-04   8.84e-03   8.88e-03 100.0%
                          -7.4%       7.8%      99.5%
"""


def leakage_by_hand(lib, netlist):
    """The sum over the netlist's instances of each cell's cell_leakage_power, in W."""
    text = Path(lib).read_text()
    unit = re.search(r'leakage_power_unit : "1(\w+)"', text)[1]
    scale = {"nW": 1e-9, "uW": 1e-6, "mW": 1e-3}[unit]
    leakage = {m[1]: float(m[2]) for m in re.finditer(r"cell \((\w+)\) \{\s*area : \S+;\s*cell_leakage_power : (\S+);", text)}
    counts = Counter(re.findall(r"^\s*(\w+) \w+ \(\.", Path(netlist).read_text(), re.M))
    return sum(leakage[cell] * n for cell, n in counts.items()) * scale, counts


class Judge(unittest.TestCase):
    def test_a_clean_report_gives_its_totals(self):
        totals, problems = power.judge(REPORT)
        self.assertEqual(problems, [])
        self.assertEqual(totals, (-6.54e-04, 6.96e-04, 8.84e-03, 8.88e-03))

    def test_an_error_or_critical_line_fails(self):
        for line in ("Critical 226: InternalPower.cc line 166, unsupported table axes", "Error 307: -activity requires a clock"):
            totals, problems = power.judge(line + "\n" + REPORT)
            self.assertEqual(problems, [line])

    def test_a_missing_or_garbled_total_fails(self):
        self.assertIsNone(power.judge("")[0])
        self.assertIsNone(power.judge(REPORT.replace("Total   ", "Sum     "))[0])
        self.assertIsNone(power.judge(REPORT.replace("8.88e-03 100.0%\n   ", "8.8x-03 100.0%\n   "))[0])
        self.assertIsNone(power.judge(REPORT + REPORT)[0], "two total lines")


class Run(unittest.TestCase):
    def test_the_committed_liberty_reports_power(self):
        self.assertEqual(power.main([str(lib) for lib in LIBS]), 0)

    def test_leakage_against_the_sum_of_the_cells(self):
        # the report's leakage is the Liberty's cell_leakage_power summed over the instances
        for lib in LIBS:
            totals, problems = power.judge(power.run(lib, NETLIST, "central", 1.0))
            self.assertEqual(problems, [])
            hand, counts = leakage_by_hand(lib, NETLIST)
            self.assertEqual(counts["DLY1"], 48)
            self.assertAlmostEqual(totals[2] / hand, 1.0, delta=0.005, msg=f"{lib.name}: {totals[2]} W against {hand} W")

    def test_switching_follows_the_input_rate(self):
        # switching power is C vdd^2 / 2 a transition: twice the transitions, about twice the power
        # (1.968 times on the Liberty of the leg-matched routing change, as OpenSTA propagates the
        # inputs' rates through the cells), far from a factor of 1 or 4
        one, _ = power.judge(power.run(LIBS[0], NETLIST, "central", 1.0))
        two, _ = power.judge(power.run(LIBS[0], NETLIST, "central", 2.0))
        self.assertAlmostEqual(two[1] / one[1], 2.0, delta=0.05)

    def test_an_energy_table_on_input_net_transition_fails(self):
        text = LIBS[0].read_text()
        start = text.index("power_lut_template")
        at = text.index("input_transition_time", start)
        with tempfile.TemporaryDirectory() as folder:
            bad = Path(folder) / "bad.lib"
            bad.write_text(text[:at] + "input_net_transition" + text[at + len("input_transition_time"):])
            self.assertEqual(power.main([str(bad)]), 1)

    def test_a_missing_or_garbled_liberty_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(power.main([str(Path(folder) / "none.lib")]), 1)
            garbled = Path(folder) / "garbled.lib"
            garbled.write_text(LIBS[0].read_text()[:5000])
            self.assertEqual(power.main([str(garbled)]), 1)
            self.assertEqual(power.main([str(LIBS[0]), str(garbled)]), 1, "one bad file of two fails the run")
        self.assertEqual(power.main([str(LIBS[0]), "--netlist", "block/none.v"]), 1)


if __name__ == "__main__":
    unittest.main()
