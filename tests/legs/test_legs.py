import os
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "legs.py"
CASES = ROOT / "tests" / "cases" / "legs"


def limit(row):
    """The max of a locked specification row."""
    table = tomllib.loads((ROOT / "signoff" / "odlay.limits.toml").read_text())
    found = [spec for spec in table["spec"] if spec["name"] == row]
    if len(found) != 1 or "max" not in found[0]:
        raise AssertionError(f"the limits hold no max for {row}")
    return found[0]["max"]


def run(netlist, cells=CASES, cell="LEGS", environment=None):
    arguments = [sys.executable, str(SCRIPT), cell, "--cells", str(cells)]
    if netlist is not None:
        arguments += ["--netlist", str(netlist)]
    return subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, **(environment or {})})


def figures(done):
    """{name: value} of the lines that signoff reads; each name once."""
    found = {}
    for name, value in re.findall(r"(?m)^([A-Za-z_]\w*) = (\S+)$", done.stdout):
        if name in found:
            raise AssertionError(f"{name} was printed twice")
        found[name] = float(value)
    return found


class Figure(unittest.TestCase):
    def measured(self, netlist, **settings):
        done = run(netlist, **settings)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done)

    def test_each_declared_pair_once_and_no_other(self):
        found = self.measured(CASES / "big_first.spice")
        pairs = [name for name in found if name.endswith("_pct") and name != "imbalance_pct"]
        self.assertEqual(pairs, ["ap_an_pct", "sp_sn_pct", "yp_yn_pct"])
        self.assertEqual(list(found)[-1], "imbalance_pct")
        for net in ("vdd", "vss", "vbn", "tail"):
            self.assertNotIn(f"{net}_ff", found)

    def test_the_largest_pair_first(self):
        found = self.measured(CASES / "big_first.spice")
        self.assertAlmostEqual(found["ap_an_pct"], 0.05 / 1.025 * 100, places=3)
        self.assertAlmostEqual(found["yp_yn_pct"], 0.01 / 1.005 * 100, places=3)
        self.assertEqual(found["imbalance_pct"], found["ap_an_pct"])

    def test_the_largest_pair_last(self):
        found = self.measured(CASES / "big_last.spice")
        self.assertAlmostEqual(found["yp_yn_pct"], 0.05 / 1.025 * 100, places=3)
        self.assertAlmostEqual(found["ap_an_pct"], 0.01 / 1.005 * 100, places=3)
        self.assertEqual(found["imbalance_pct"], found["yp_yn_pct"])

    def test_just_past_the_limit_either_leg(self):
        bar = limit("legs_cout")
        for case in ("past_ap", "past_an"):
            with self.subTest(case):
                found = self.measured(CASES / f"{case}.spice")
                self.assertAlmostEqual(found["imbalance_pct"], 0.0203 / 1.01015 * 100, places=3)
                self.assertGreater(found["imbalance_pct"], bar)

    def test_just_inside_the_limit_either_leg(self):
        bar = limit("legs_dly1")
        for case in ("inside_ap", "inside_an"):
            with self.subTest(case):
                found = self.measured(CASES / f"{case}.spice")
                self.assertAlmostEqual(found["imbalance_pct"], 0.0201 / 1.01005 * 100, places=3)
                self.assertLess(found["imbalance_pct"], bar)

    def test_both_legs_are_printed(self):
        found = self.measured(CASES / "past_an.spice")
        self.assertEqual(found["ap_ff"], 1.0)
        self.assertEqual(found["an_ff"], 1.0203)

    def test_what_counts_on_a_net(self):
        # pieces of one net add nothing, ground and a joined label count, coupling counts on both
        found = self.measured(CASES / "counting.spice")
        expected = {"ap_ff": 1.2, "an_ff": 1.2, "sp_ff": 1.3, "sn_ff": 1.3, "yp_ff": 1.0, "yn_ff": 1.0}
        self.assertEqual({name: found[name] for name in expected}, expected)

    def test_the_netlist_of_signoff(self):
        done = run(None, environment={"SIGNOFF_NETLIST": str(CASES / "big_last.spice")})
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures(done)["imbalance_pct"], 4.878, places=3)


class Refusal(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.place = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, done, why):
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn(why, done.stderr)
        self.assertNotIn("imbalance_pct", done.stdout)

    def test_a_net_missing_from_the_netlist(self):
        self.refused(run(CASES / "missing_net.spice"), "the net SN of LEGS.toml is not in LEGS")

    def test_a_net_without_capacitance(self):
        self.refused(run(CASES / "uncharged.spice"), "the net YN has no capacitance")

    def test_a_missing_netlist(self):
        self.refused(run(self.place / "none.spice"), "cannot read the netlist")

    def test_no_netlist_named(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
        done = subprocess.run([sys.executable, str(SCRIPT), "LEGS", "--cells", str(CASES)],
                              capture_output=True, text=True, cwd=ROOT, env=environment)
        self.refused(done, "no netlist")

    def test_garbled_netlists(self):
        good = (CASES / "big_first.spice").read_text()
        for edit, why in [
            (lambda text: text.replace("Cw1 AP VSS 8.5e-16", "Cw1 AP VSS 0.85f"), "cannot read the capacitor"),
            (lambda text: text.replace("Cw1 AP VSS 8.5e-16", "Cw1 AP VSS"), "cannot read the capacitor"),
            (lambda text: text.replace("Cw1 AP VSS 8.5e-16", "Cw1 AP VSS -8.5e-16"), "holds -8.5e-16 F"),
            (lambda text: text.replace("Cw1 AP VSS 8.5e-16", "C1 AP VSS 8.5e-16"), "cannot read 'C1"),
            (lambda text: text.replace("Cw9 ", "L0 AP AN 1n\nCw9 "), "cannot read 'L0"),
            (lambda text: text.replace("Cw9 ", "+ w=1u\nCw9 "), "cannot read '+ w=1u'"),
            (lambda text: text.replace("Cw9 ", "Cw8 "), "Cw8 is named twice"),
            (lambda text: text.replace(" pre_layout=0\nX1", " pre_layout\nX1"), "cannot read the device"),
            (lambda text: text.replace(".ends LEGS", ""), "has no .ends"),
            (lambda text: text.replace(".ends LEGS", ".ends OTHER"), "cannot read '.ends OTHER'"),
            (lambda text: ".include \"other.spice\"\n" + text, "outside a subcircuit"),
            (lambda text: text.replace("LEGS", "OTHER"), "holds no subcircuit LEGS"),
            (lambda text: "", "holds no subcircuit LEGS"),
        ]:
            with self.subTest(why):
                path = self.place / "garbled.spice"
                path.write_text(edit(good))
                self.refused(run(path), why)

    def test_a_netlist_that_is_not_text(self):
        path = self.place / "binary.spice"
        path.write_bytes(b"\x00\xff\xfe")
        self.refused(run(path), "is not text")

    def test_a_missing_description(self):
        self.refused(run(CASES / "big_first.spice", cells=self.place), "cannot read the description")

    def test_garbled_descriptions(self):
        good = (CASES / "LEGS.toml").read_text()
        for edit, why in [
            (lambda text: text.replace('nets = [["AP", "AN"]]', 'nets = [["AP", "AN"]'), "is not valid TOML"),
            (lambda text: text.replace('["AP", "AN"]', '["AP", "AN", "YP"]'), "is not a pair of net names"),
            (lambda text: text.replace('["AP", "AN"]', '["AP", 3]'), "is not a pair of net names"),
            (lambda text: text.replace('["AP", "AN"]', '["AP", "ap"]'), "pairs AP with itself"),
            (lambda text: text.replace('crossed = [["SP", "SN"]]', 'crossed = "SP SN"'), "symmetry.crossed is not a list"),
            (lambda text: text.replace('name = "LEGS"', 'name = "OTHER"'), "describes 'OTHER', not LEGS"),
            (lambda text: text.split("[symmetry]")[0], "declares no symmetry pair of nets"),
        ]:
            with self.subTest(why):
                (self.place / "LEGS.toml").write_text(edit(good))
                self.refused(run(CASES / "big_first.spice", cells=self.place), why)


if __name__ == "__main__":
    unittest.main()
