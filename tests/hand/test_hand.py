import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import bias_line  # noqa: E402
import delay  # noqa: E402
import swing  # noqa: E402
import tail  # noqa: E402
import toggle  # noqa: E402
import unit  # noqa: E402
from figures import InputError, load  # noqa: E402

SCRIPTS = ["swing.py", "delay.py", "toggle.py", "tail.py", "bias_line.py", "unit.py"]
OUTPUT = """biasref tt: unit_min_ua=9.5488, unit_max_ua=10.652
dly1 tt: swing_mv=300.43..300.48, tail_err_pct=1.0212, delay_ps=46.208, toggle_ghz=3.7592
row dly1_swing, met on the schematic: 300.4289 mV (at least 240, at most 380) at tt
Not a sign-off. Schematic of BIASREF, DLY1; runs in build/signoff/odlay.sim.dly1+biasref/spec
"""


def refused(script, *paths):
    """Whether the script failed on its input, and did not crash."""
    done = subprocess.run([sys.executable, str(HERE / script), *map(str, paths)], capture_output=True, text=True)
    return done.returncode != 0 and done.stderr.startswith("FAIL ") and "Traceback" not in done.stderr


class Judges(unittest.TestCase):
    def test_swing(self):
        expected = 40 * 7500 * 1e-3
        for sign in (1, -1):
            self.assertTrue(swing.judge(expected * (1 + sign * swing.TOLERANCE * 0.99), 40, 7500)[0])
            self.assertFalse(swing.judge(expected * (1 + sign * swing.TOLERANCE * 1.01), 40, 7500)[0])
        self.assertFalse(swing.judge(-expected, 40, 7500)[0])

    def test_delay(self):
        expected = 0.69 * 7500 * 9e-15 * 1e12
        for factor in (delay.FACTOR, 1 / delay.FACTOR):
            self.assertTrue(delay.judge(expected * factor ** 0.99, 7500, 9e-15)[0])
            self.assertFalse(delay.judge(expected * factor ** 1.01, 7500, 9e-15)[0])

    def test_toggle(self):
        expected = 1e-9 / (toggle.SETTLING * 7500 * 9e-15)
        for factor in (toggle.FACTOR, 1 / toggle.FACTOR):
            self.assertTrue(toggle.judge(expected * factor ** 0.99, 7500, 9e-15)[0])
            self.assertFalse(toggle.judge(expected * factor ** 1.01, 7500, 9e-15)[0])

    def test_tail(self):
        high = (4 * 10.5 * (1 + tail.SLACK) / 40 - 1) * 100
        low = (4 * 9.5 * (1 - tail.SLACK) / 40 - 1) * 100
        self.assertTrue(tail.judge(high - 0.01, 9.5, 10.5)[0])
        self.assertFalse(tail.judge(high + 0.01, 9.5, 10.5)[0])
        self.assertTrue(tail.judge(low + 0.01, 9.5, 10.5)[0])
        self.assertFalse(tail.judge(low - 0.01, 9.5, 10.5)[0])

    def test_unit(self):
        for sign in (1, -1):
            inside, past = 1 + sign * unit.TOLERANCE * 0.99, 1 + sign * unit.TOLERANCE * 1.01
            self.assertTrue(unit.judge(9.5 * inside, 10.5, 9.5, 10.5)[0])
            self.assertFalse(unit.judge(9.5 * past, 10.5, 9.5, 10.5)[0])
            self.assertTrue(unit.judge(9.5, 10.5 * inside, 10.5, 9.5)[0])
            self.assertFalse(unit.judge(9.5, 10.5 * past, 10.5, 9.5)[0])
        # least and greatest swapped by the bench
        self.assertFalse(unit.judge(10.5, 9.5, 9.5, 10.5)[0])

    def test_bias_line(self):
        bound = bias_line.TOLERANCE * 1.0 + bias_line.FLOOR_FF
        self.assertTrue(bias_line.judge(1.0, 1.0 - bound * 0.99)[0])
        self.assertFalse(bias_line.judge(1.0, 1.0 - bound * 1.01)[0])
        self.assertFalse(bias_line.judge(1.0 - bound * 1.01, 1.0)[0])


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        (self.path / name).write_text(text)
        return self.path / name

    def test_reads_output_and_table(self):
        figures, _ = load([self.write("out.txt", OUTPUT)])
        self.assertEqual(figures["tt"]["dly1.swing_mv"], [300.43, 300.48])
        table = self.write("values.csv", "row,where,value,unit,netlist\ndly1_delay,ss,50.4,ps,schematic\n")
        self.assertEqual(load([table])[0], {"ss": {"dly1.delay_ps": [50.4]}})

    def test_missing(self):
        for script in SCRIPTS:
            self.assertTrue(refused(script, self.path / "absent.csv"), script)
            self.assertTrue(refused(script), script)

    def test_garbled(self):
        broken = [
            self.write("none.txt", OUTPUT.replace("delay_ps=46.208", "delay_ps=none")),
            self.write("failed.txt", "dly1 tt: ngspice: timestep too small; see run.log\n" + OUTPUT),
            self.write("stray.txt", OUTPUT + "swing_mv is 300.4\n"),
            self.write("value.csv", "row,where,value,unit,netlist\ndly1_swing,tt,abc,mV,schematic\n"),
            self.write("nan.csv", "row,where,value,unit,netlist\nfill_vbn,tt,nan,fF,schematic\n"),
            self.write("header.csv", "dly1_swing,tt,300,mV,schematic\n"),
        ]
        for path in broken:
            with self.assertRaises(InputError, msg=path.name):
                load([path])
            for script in SCRIPTS:
                self.assertTrue(refused(script, path), f"{script} {path.name}")

    def test_figure_absent(self):
        only_bias = self.write("bias.csv", "row,where,value,unit,netlist\nbiasref_unit_min,tt,9.5,uA,schematic\n")
        for script in SCRIPTS:
            self.assertTrue(refused(script, only_bias), script)


if __name__ == "__main__":
    unittest.main()
