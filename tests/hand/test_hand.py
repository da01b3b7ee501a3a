import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import bias_line  # noqa: E402
import bias_pin  # noqa: E402
import cm2cmos  # noqa: E402
import cout_delay  # noqa: E402
import delay  # noqa: E402
import margin  # noqa: E402
import offset  # noqa: E402
import swing  # noqa: E402
import tail  # noqa: E402
import toggle  # noqa: E402
import unit  # noqa: E402
from figures import InputError, cell_devices, load, load_chain, log_values, switch_stages  # noqa: E402

SCRIPTS = ["swing.py", "delay.py", "toggle.py", "tail.py", "bias_line.py", "unit.py", "margin.py", "cout_delay.py",
           "offset.py", "cm2cmos.py", "bias_pin.py"]
OUTPUT = """biasref tt: unit_min_ua=9.5488, unit_max_ua=10.652
dly1 tt: swing_mv=300.43..300.48, tail_err_pct=1.0212, delay_ps=46.208, toggle_ghz=3.7592
row dly1_swing, met on the schematic: 300.4289 mV (at least 240, at most 380) at tt
Not a sign-off. Schematic of BIASREF, DLY1; runs in build/signoff/odlay.sim.dly1+biasref/spec
"""


# CM42_COUT reduced to what the checks read: pairs of two units, restoring stages of four, two-segment loads
PAIR = """XT{i}A TAIL{i} VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT{i}B VSS VBN TAIL{i} VSS sg13_lv_nmos w=2u l=2u ng=1
XSP{i} SN X{i}P TAIL{i} VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSN{i} TAIL{i} X{i}N SP VSS sg13_lv_nmos w=1u l=0.13u ng=1
"""
STAGES = """XT3{unit} TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT4{unit} TAIL4 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
"""
REST = """XRA QN SP TAIL3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XRB TAIL3 SN QP VSS sg13_lv_nmos w=2u l=0.13u ng=1
XRD CP QN TAIL4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XRC CN QP TAIL4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
X40 VDD mid_sp VDD rppd l=2.82u w=0.5u
X41 sp mid_sp VDD rppd l=2.82u w=0.5u
RLSN1 VDD LSN1 1.56K $SUB=VDD $[rppd] m=1 l=2.82u w=500n ps=180n trise=0.0 b=0
RLSN2 LSN1 SN 1.56K $SUB=VDD $[rppd] m=1 l=2.82u w=500n ps=180n trise=0.0 b=0
Cw0 SP VSS 1e-15
.ends
"""
CELL = "".join([".subckt CM42_COUT X0P X0N X1P X1N X2P X2N CP CN VBN VDD VSS\n",
                *(PAIR.format(i=i) for i in range(3)), *(STAGES.format(unit=unit) for unit in "ABCD"), REST])
DECK = """* run at tt
.include cells.spice
iref VDD IREF 10u
let tail_err_pct = (i(vground) / 140e-6 - 1) * 100
"""
LOG = """levels 0 0: 0 1 0 0 1 1
delay_rise_ps = 3.4e+02
delay_fall_ps = 3.5e+02
levels 0 1: 0 1 1 1 0 0
in_rise             =  2.4e-10
delay_rise_ps = 3.559e+02
delay_fall_ps = 3.45e+02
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

    def test_cm2cmos_tail(self):
        expected = 295.0
        for sign in (1, -1):
            inside = (expected * (1 + sign * cm2cmos.TOLERANCE * 0.99) / cm2cmos.NOMINAL_UA - 1) * 100
            past = (expected * (1 + sign * cm2cmos.TOLERANCE * 1.01) / cm2cmos.NOMINAL_UA - 1) * 100
            self.assertTrue(cm2cmos.judge_tail(inside, expected)[0])
            self.assertFalse(cm2cmos.judge_tail(past, expected)[0])
        # a tail of half its units, or one read against nothing
        self.assertFalse(cm2cmos.judge_tail(-50, expected)[0])
        self.assertFalse(cm2cmos.judge_tail(0, 0.0)[0])

    def test_cm2cmos_delay(self):
        for printed in ((245.0, 340.0), (340.0, 245.0)):
            worst = max(printed)
            self.assertEqual(cm2cmos.judge_delay(printed, printed, worst), [])
            for edge in (0, 1):
                for sign in (1, -1):
                    near, past = list(printed), list(printed)
                    near[edge] += sign * cm2cmos.EDGE_PS * 0.99
                    past[edge] += sign * cm2cmos.EDGE_PS * 1.01
                    self.assertEqual(cm2cmos.judge_delay(printed, tuple(near), worst), [])
                    self.assertTrue(cm2cmos.judge_delay(printed, tuple(past), worst))
            # swapped edges, the faster edge as the worst, a doubled delay
            self.assertTrue(cm2cmos.judge_delay(printed[::-1], printed, worst))
            self.assertTrue(cm2cmos.judge_delay(printed, printed, min(printed)))
            self.assertTrue(cm2cmos.judge_delay(tuple(2 * value for value in printed), printed, 2 * worst))

    def test_cm2cmos_toggle(self):
        self.assertTrue(cm2cmos.judge_toggle(True, False)[0])
        for below, above in ((True, True), (False, False), (False, True)):
            self.assertFalse(cm2cmos.judge_toggle(below, above)[0])

    def test_bias_pin(self):
        for sign in (1, -1):
            self.assertTrue(bias_pin.judge(134.5 * (1 + sign * bias_pin.TOLERANCE * 0.99), 134.5)[0])
            self.assertFalse(bias_pin.judge(134.5 * (1 + sign * bias_pin.TOLERANCE * 1.01), 134.5)[0])
        self.assertFalse(bias_pin.judge(134.5, 67.2)[0])
        self.assertFalse(bias_pin.judge(134.5, -134.5)[0])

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

    def test_margin(self):
        for sign in (1, -1):
            self.assertTrue(margin.judge(130 * (1 + sign * margin.TOLERANCE * 0.99), 130)[0])
            self.assertFalse(margin.judge(130 * (1 + sign * margin.TOLERANCE * 1.01), 130)[0])
        for wrong in (-130, 65, 260):
            self.assertFalse(margin.judge(wrong, 130)[0])

    def test_one_unit(self):
        self.assertAlmostEqual(margin.one_unit((0.125, 0.25), (0.13, 0.26)), 0.12)
        self.assertAlmostEqual(margin.one_unit((0.13, 0.26), (0.125, 0.25)), 0.12)

    def test_cout_delay(self):
        stages = [(6300, 36e-15), (7500, 26e-15), (7500, 14.5e-15)]
        expected = sum(0.69 * load_ohm * node_f for load_ohm, node_f in stages) * 1e12
        for factor in (cout_delay.FACTOR, 1 / cout_delay.FACTOR):
            self.assertTrue(cout_delay.judge(expected * factor ** 0.99, stages)[0])
            self.assertFalse(cout_delay.judge(expected * factor ** 1.01, stages)[0])
        for wrong in (-expected, expected / 2, expected * 2):
            self.assertFalse(cout_delay.judge(wrong, stages)[0])

    def test_edges(self):
        runs = [("levels 0 0", 340.0, 350.0), ("levels 0 1", 355.9, 345.0)]
        swapped = [(levels, fall, rise) for levels, rise, fall in runs]
        for order in (runs, runs[::-1], swapped, swapped[::-1]):
            self.assertEqual(cout_delay.judge_edges(order, 2, 355.9), [])
            self.assertTrue(cout_delay.judge_edges(order, 2, 350.0))
        self.assertTrue(cout_delay.judge_edges(runs, 6, 355.9))
        for broken in ((340.0, None), (None, 340.0), (340.0, -650.0), (-650.0, 340.0), (0.0, 340.0)):
            self.assertTrue(cout_delay.judge_edges([("levels 0 0", *broken), runs[1]], 2, 355.9), broken)


class Netlists(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run = Path(self.folder.name)
        (self.run / "run.sp").write_text(DECK)
        (self.run / "run.log").write_text(LOG)
        (self.run / "cells.spice").write_text(CELL)

    def tearDown(self):
        self.folder.cleanup()

    def test_stages(self):
        devices = cell_devices(self.run, "CM42_COUT")
        stages = [(("sp", "sn"), None), (("qp", "qn"), "tail3"), (("cp", "cn"), "tail4")]
        self.assertEqual(switch_stages(devices, ("sp", "sn")), stages)
        self.assertEqual(load_chain(devices, "sp"), ["l=2.82u w=0.5u"] * 2)
        self.assertEqual(len(load_chain(devices, "SN")), 2)
        with self.assertRaises(InputError):
            load_chain(devices, "qp")

    def test_switch_current(self):
        self.assertAlmostEqual(margin.switch_current(self.run, [1.0, 3.0]), 20.4e-6)
        (self.run / "run.sp").write_text(DECK.replace("140e-6", "120e-6"))
        with self.assertRaises(InputError):
            margin.switch_current(self.run, [2.0])
        (self.run / "run.sp").write_text(DECK)
        (self.run / "cells.spice").write_text(CELL.replace("XT1B VSS VBN TAIL1", "XT1B VSS VBN TAIL3"))
        with self.assertRaises(InputError):
            margin.switch_current(self.run, [2.0])

    def test_log(self):
        self.assertEqual(cout_delay.read_edges(self.run / "run.log"),
                         [("levels 0 0", 340.0, 350.0), ("levels 0 1", 355.9, 345.0)])
        for broken in (LOG.replace("3.5e+02", "abc"), LOG.replace("3.5e+02", "nan"),
                       LOG.replace("levels 0 0: 0 1 0 0 1 1\n", ""), LOG + "delay_fall_ps = 3.4e+02\n"):
            (self.run / "run.log").write_text(broken)
            with self.assertRaises(InputError):
                cout_delay.read_edges(self.run / "run.log")
        (self.run / "run.log").unlink()
        with self.assertRaises(InputError):
            cout_delay.read_edges(self.run / "run.log")

    def test_run_folder(self):
        folder = self.run / "spec/cout/tt"
        folder.mkdir(parents=True)
        output = self.run / "out.txt"
        output.write_text(f"cout tt: tail_err_pct=2.0, margin_mv=127.6, delay_ps=355.9\n"
                          f"Not a sign-off. Extracted netlists; runs in {self.run / 'spec'}\n")

        def reason(script):
            done = subprocess.run([sys.executable, str(HERE / script), str(output)], capture_output=True, text=True)
            self.assertTrue(done.returncode and done.stderr.startswith("FAIL ") and "Traceback" not in done.stderr)
            return done.stderr

        for script in ("margin.py", "cout_delay.py"):
            self.assertIn("no run of cout at tt", reason(script))
        (folder / "run.sp").write_text(DECK)
        self.assertIn("cells.spice: no such file", reason("margin.py"))
        self.assertIn("run.log: no such file", reason("cout_delay.py"))

        # both refuse before any simulation
        (folder / "cells.spice").write_text(CELL.replace("XT1B VSS VBN TAIL1", "XT1B VSS VBN TAIL3"))
        (folder / "run.log").write_text(LOG.replace("3.5e+02", "abc"))
        self.assertIn("unequal tails", reason("margin.py"))
        self.assertIn("'abc' is no number", reason("cout_delay.py"))


def square(rise_ps, fall_ps, inverted=False):
    """Columns of a wrdata file: AP rises at 0.5 ns and falls at 1.5 ns, Y follows after the given delays."""
    rows = []
    for step in range(2001):
        time = step * 1e-12
        high = 0.5e-9 <= time < 1.5e-9
        follows = 0.5e-9 + rise_ps * 1e-12 <= time < 1.5e-9 + fall_ps * 1e-12
        ramp = 1.2 if follows != inverted else 0.0
        rows.append((time, 1.2 if high else 0.9, 0.9 if high else 1.2, ramp, 1.2))
    return rows


class Waveforms(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "edges.txt"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, rows, header=" time v(ap) v(an) v(y) v(vdd)"):
        self.path.write_text("\n".join([header, *(" ".join(f"{value:.10e}" for value in row) for row in rows)]) + "\n")
        return self.path

    def test_edges(self):
        for rise, fall in ((120.0, 180.0), (180.0, 120.0)):
            measured = cm2cmos.edge_delays(cm2cmos.read_waveform(self.write(square(rise, fall))))
            self.assertAlmostEqual(measured[0], rise, delta=1.0)
            self.assertAlmostEqual(measured[1], fall, delta=1.0)
        with self.assertRaises(InputError):
            cm2cmos.edge_delays(cm2cmos.read_waveform(self.write(square(120.0, 180.0, inverted=True))))

    def test_full_swing(self):
        columns = cm2cmos.read_waveform(self.write(square(120.0, 180.0)))
        self.assertTrue(cm2cmos.full_swing(columns, 0.4e-9, 2e-9))
        self.assertFalse(cm2cmos.full_swing(columns, 0.7e-9, 1.6e-9))
        with self.assertRaises(InputError):
            cm2cmos.full_swing(columns, 3e-9, 4e-9)

    def test_broken_waveform(self):
        rows = square(120.0, 180.0)
        broken = [
            lambda: self.write(rows, header=" v(ap) v(an) v(y) v(vdd)"),
            lambda: self.path.write_text(self.write(rows).read_text().replace("1.2000000000e+00", "abc", 1)),
            lambda: self.path.write_text(self.write(rows).read_text().replace("1.2000000000e+00", "nan", 1)),
            lambda: self.path.write_text(self.write(rows).read_text() + " 1.0 2.0\n"),
            lambda: self.write(rows[:1]),
            lambda: self.write([row[:4] for row in rows], header=" time v(ap) v(an) v(y)"),
        ]
        for breaking in broken:
            breaking()
            with self.assertRaises(InputError):
                cm2cmos.edge_delays(cm2cmos.read_waveform(self.path))
        self.path.unlink()
        with self.assertRaises(InputError):
            cm2cmos.read_waveform(self.path)


MC_TABLE = """row,where,value,unit,netlist
cout_mc_margin,"tt, 3sigma of 4 samples",116.6,mV,layout
cout_mc_yield,"tt, mean of 4 samples",1.0,,layout
cout_mc_offset,"tt, 3sigma of 4 samples",-33.5,mV,layout
dly1_mc_offset,"tt, 3sigma of 4 samples",36.4,mV,layout
"""
MC_LOG = "margin_mv = 1.2044500000e+02\npass = 1.0000000000e+00\noffset_mv = {offset}\n"


class Samples(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def samples(self, name):
        """A sign-off folder of four samples of each bench with their logs."""
        spec = Path(self.folder.name) / name
        spec.mkdir()
        (spec / "values.csv").write_text(MC_TABLE)
        for bench in offset.BENCHES:
            for sample, offset_mv in enumerate(("3.54", "-2.1", "1.3", "-34.2"), 1):
                run = spec / bench / f"tt_sample_{sample}"
                run.mkdir(parents=True)
                (run / "run.log").write_text(MC_LOG.format(offset=offset_mv))
        return spec

    def reason(self, spec):
        done = subprocess.run([sys.executable, str(HERE / "offset.py"), str(spec / "values.csv")],
                              capture_output=True, text=True)
        self.assertTrue(done.returncode and done.stderr.startswith("FAIL ") and "Traceback" not in done.stderr)
        return done.stderr

    def test_judges(self):
        for sign in (1, -1):
            self.assertTrue(offset.judge_offset(3.5, 3.5 + sign * offset.OFFSET_TOLERANCE * 0.99)[0])
            self.assertFalse(offset.judge_offset(3.5, 3.5 + sign * offset.OFFSET_TOLERANCE * 1.01)[0])
            self.assertTrue(offset.judge_margin(120, 120 + sign * offset.MARGIN_TOLERANCE * 0.99)[0])
            self.assertFalse(offset.judge_margin(120, 120 + sign * offset.MARGIN_TOLERANCE * 1.01)[0])
        # a bisection sent to a rail, a lost 1e3, a wrong pass either way
        self.assertFalse(offset.judge_offset(-149.99, 3.5)[0])
        self.assertFalse(offset.judge_offset(3.5e-3, 3.5)[0])
        self.assertTrue(offset.judge_pass(1.0, 1)[0] and offset.judge_pass(0.0, 0)[0])
        self.assertFalse(offset.judge_pass(1.0, 0)[0] or offset.judge_pass(0.0, 1)[0])

    def test_picks(self):
        for offsets in ({1: 3.0, 2: -5.0, 3: 4.0}, {3: 4.0, 2: -5.0, 1: 3.0}):
            self.assertEqual(offset.greatest_offset(offsets), 2)
        for offsets in ({1: -5.0, 2: 4.9}, {2: 4.9, 1: -5.0}):
            self.assertEqual(offset.greatest_offset(offsets), 1)
        for margins in ({1: 120.0, 2: 116.8, 3: 130.0}, {3: 130.0, 2: 116.8, 1: 120.0}):
            self.assertEqual(offset.least_margin(margins), 2)

    def test_crossing(self):
        rows = [(step * 1e-4 - 0.15, 2 * (step * 1e-4 - 0.15 - 3.55e-3)) for step in range(3001)]
        place, rising = offset.crossing(rows)
        self.assertAlmostEqual(place, 3.55e-3)
        self.assertTrue(rising)
        self.assertFalse(offset.crossing([(x, -y) for x, y in rows])[1])
        for broken in ([(x, y + 1) for x, y in rows], [(x, abs(y) - 0.1) for x, y in rows]):
            with self.assertRaises(InputError):
                offset.crossing(broken)

    def test_recompute(self):
        values = {code: (sense * 0.12, sense * 0.27) for code, _, sense in offset.codes()}
        self.assertEqual(offset.recompute(values), (120.0, 1))
        values[6] = (0.1165, 0.239)
        least, passed = offset.recompute(values)
        self.assertAlmostEqual(least, 116.5)
        self.assertEqual(passed, 0)
        swapped = {code: (-summing, -output) for code, (summing, output) in values.items()}
        self.assertEqual(offset.recompute(swapped)[1], 0)

    def test_reads_samples(self):
        spec = self.samples("whole")
        self.assertEqual(load([spec / "values.csv"])[0]["tt"]["cout_mc.offset_mv"], [-33.5])
        runs = offset.sample_runs([spec], "dly1_mc", "tt")
        self.assertEqual(sorted(runs), [1, 2, 3, 4])
        self.assertEqual(log_values(runs[4] / "run.log", "offset_mv", "pass"), [-34.2, 1.0])

        # every log is read before a deck is looked at
        self.assertIn("run.sp: no such file", self.reason(spec))

    def test_broken_samples(self):
        cases = [
            ("missing sample", lambda run: shutil.rmtree(run), "but not [2]"),
            ("missing last sample", lambda run: shutil.rmtree(run.parent / "tt_sample_4"), "the table states 4"),
            ("no log", lambda run: (run / "run.log").unlink(), "run.log: no such file"),
            ("no figure", lambda run: (run / "run.log").write_text("pass = 1\nmargin_mv = 120\n"), "gives no offset_mv"),
            ("garbled", lambda run: (run / "run.log").write_text(MC_LOG.format(offset="-2.1.5")), "is no number"),
            ("nan", lambda run: (run / "run.log").write_text(MC_LOG.format(offset="nan")), "not finite"),
            ("twice", lambda run: (run / "run.log").write_text(MC_LOG.format(offset="1") * 2), "a second"),
        ]
        for bench in offset.BENCHES:
            for name, breaking, reason in cases:
                with self.subTest(bench=bench, case=name):
                    spec = self.samples(f"{bench}_{name.replace(' ', '_')}")
                    breaking(spec / bench / "tt_sample_2")
                    self.assertIn(reason, self.reason(spec))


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

    def test_cm2cmos_run(self):
        table = self.path / "values.csv"
        table.write_text("row,where,value,unit,netlist\nbiasref_unit_min,tt,9.5,uA,schematic\n"
                         "biasref_unit_max,tt,10.6,uA,schematic\ncm2cmos_tail,tt,-1.0,%,schematic\n"
                         "cm2cmos_delay,tt,340.0,ps,schematic\ncm2cmos_toggle,tt,1.8,GHz,schematic\n")
        done = subprocess.run([sys.executable, str(HERE / "cm2cmos.py"), str(table)], capture_output=True, text=True)
        self.assertTrue(refused("cm2cmos.py", table))
        self.assertIn("no run of cm2cmos at tt", done.stderr)

        # the log is read before any simulation
        run = self.path / "cm2cmos/tt"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(DECK)
        (run / "run.log").write_text("delay_rise_ps = 2.45e+02\ndelay_ps = 3.4e+02\n")
        done = subprocess.run([sys.executable, str(HERE / "cm2cmos.py"), str(table)], capture_output=True, text=True)
        self.assertIn("gives no delay_fall_ps", done.stderr)
        (run / "run.log").write_text("delay_rise_ps = 2.45e+02\ndelay_fall_ps = 3.4e+0x2\n")
        done = subprocess.run([sys.executable, str(HERE / "cm2cmos.py"), str(table)], capture_output=True, text=True)
        self.assertIn("is no number", done.stderr)

    def test_liberty_capacitance(self):
        lib = self.write("a.lib", "library (x) {\n  cell (DLY1) {\n    pin (AP) {\n      capacitance : 0.0033;\n    }\n"
                         "    pin (VBN) {\n      direction : input;\n      capacitance : 0.1345;\n    }\n  }\n"
                         "  cell (TAP) {\n    pin (VBN) {\n      capacitance : 0.0002;\n    }\n  }\n}\n")
        self.assertAlmostEqual(bias_pin.liberty_capacitance(lib, "DLY1", "VBN"), 134.5)
        self.assertAlmostEqual(bias_pin.liberty_capacitance(lib, "TAP", "VBN"), 0.2)
        with self.assertRaises(InputError):
            bias_pin.liberty_capacitance(lib, "CM42_COUT", "VBN")
        with self.assertRaises(InputError):
            bias_pin.liberty_capacitance(lib, "DLY1", "IREF")
        with self.assertRaises(InputError):
            bias_pin.liberty_capacitance(self.path / "absent.lib", "DLY1", "VBN")
        garbled = self.write("b.lib", "library (x) {\n  cell (DLY1) {\n    pin (VBN) {\n      capacitance : 0.13x;\n    }\n  }\n}\n")
        with self.assertRaises(InputError):
            bias_pin.liberty_capacitance(garbled, "DLY1", "VBN")

    def test_figure_absent(self):
        only_bias = self.write("bias.csv", "row,where,value,unit,netlist\nbiasref_unit_min,tt,9.5,uA,schematic\n")
        for script in SCRIPTS:
            self.assertTrue(refused(script, only_bias), script)


if __name__ == "__main__":
    unittest.main()
