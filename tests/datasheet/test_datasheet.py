import csv
import math
import sys
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

SVG = "{http://www.w3.org/2000/svg}"

LIBERTY = """library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (INV) {
    area : 5.4432;
    cell_leakage_power : 63.0;
    pin (Y) {
      direction : output;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \\
            "0.010, 0.030", \\
            "0.020, 0.040" \\
          );
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.015, 0.035", "0.025, 0.045");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
  }
}
"""


def values_rows():
    """One row of every logic cell's figure at every corner, and a second swing row."""
    rows = []
    for (cell, kind), row in datasheet.spec_rows().items():
        for corner, value in (("tt", 10.0), ("ss", 12.0)):
            rows.append([row["name"], corner, str(value), row["unit"], "layout"])
            if kind == "swing":
                rows.append([row["name"], corner, str(value + 5), row["unit"], "layout"])
    return rows


def write_values(folder, rows, header=("row", "where", "value", "unit", "netlist")):
    path = Path(folder) / "values.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)
    return path


class ValuesTest(unittest.TestCase):
    def test_every_row_is_read(self):
        with tempfile.TemporaryDirectory() as folder:
            spec, _ = datasheet.read_spec(write_values(folder, values_rows()))
        self.assertEqual(spec[("DLY1", "swing", "ss")], [12.0, 17.0])
        self.assertEqual(spec[("CM2CMOS", "delay", "tt")], [10.0])
        self.assertNotIn(("CM2CMOS", "swing", "tt"), spec)

    def test_a_missing_row_names_cell_and_corner(self):
        rows = [row for row in values_rows() if not (row[0] == "cm2cmos_delay" and row[1] == "ss")]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(DatasheetError, "CM2CMOS at ss.*cm2cmos_delay"):
                datasheet.read_spec(write_values(folder, rows))

    def test_a_garbled_file_fails(self):
        rows = values_rows()
        rows[3][2] = "fast"
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(DatasheetError, "no number"):
                datasheet.read_spec(write_values(folder, rows))
            with self.assertRaisesRegex(DatasheetError, "not a values.csv"):
                datasheet.read_spec(write_values(folder, values_rows(), header=("row", "value")))

    def test_a_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(DatasheetError, "no such file"):
                datasheet.read_spec(Path(folder) / "values.csv")


class LibertyTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "small.lib"
        self.path.write_text(LIBERTY)

    def tearDown(self):
        self.folder.cleanup()

    def test_a_cell_is_read_in_its_units(self):
        cell = datasheet.read_cell(self.path, "INV")
        self.assertAlmostEqual(cell.area, 5.4432)
        self.assertAlmostEqual(cell.leakage_nw, 0.063)
        self.assertAlmostEqual(cell.capacitance_ff["A"], 2.9)
        self.assertAlmostEqual(cell.max_load_ff["Y"], 300)
        arc, = cell.arcs
        self.assertEqual((arc.related, arc.output), ("A", "Y"))
        self.assertEqual(arc.rise.values, [[0.010, 0.030], [0.020, 0.040]])
        self.assertEqual(arc.fall.values[1], [0.025, 0.045])

    def test_a_missing_cell_fails(self):
        with self.assertRaisesRegex(DatasheetError, "no cell NAND"):
            datasheet.read_cell(self.path, "NAND")

    def test_a_missing_file_fails(self):
        with self.assertRaisesRegex(DatasheetError, "no such file"):
            datasheet.read_cell(self.path.with_name("none.lib"), "INV")

    def test_interpolation_stays_inside_the_table(self):
        arc = datasheet.read_cell(self.path, "INV").arcs[0]
        self.assertAlmostEqual(datasheet.table_at(arc.rise, 0.055, 0.0055), 0.025)
        with self.assertRaisesRegex(DatasheetError, "outside"):
            datasheet.table_at(arc.rise, 0.2, 0.005)


class PlotTest(unittest.TestCase):
    def test_a_small_table_is_drawn(self):
        panels = [("tt", [("A to Y, rise", "#1f5fa8", False, [2, 5, 10], [30, 45, 70]),
                          ("A to Y, fall", "#1f5fa8", True, [2, 5, 10], [35, 45, 64])]),
                  ("ss", [("A to Y, rise", "#1f5fa8", False, [2, 5, 10], [34, 50, 76]),
                          ("A to Y, fall", "#1f5fa8", True, [2, 5, 10], [39, 49, 71])])]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "plot.svg"
            datasheet.write_plot(path, "delay", panels, "Load (fF)", "Delay (ps)")
            root = ElementTree.parse(path).getroot()
        lines = root.findall(f"{SVG}polyline")
        self.assertEqual(len(lines), 4)
        self.assertEqual(sum(1 for line in lines if line.get("stroke-dasharray")), 2)
        frames = [frame for frame in root.findall(f"{SVG}rect") if frame.get("fill") == "none"]
        self.assertEqual(len(frames), 2)
        for line, frame in zip(lines[::2], frames):
            points = [tuple(map(float, pair.split(","))) for pair in line.get("points").split()]
            left, top = float(frame.get("x")), float(frame.get("y"))
            right, bottom = left + float(frame.get("width")), top + float(frame.get("height"))
            self.assertTrue(all(left <= x <= right and top <= y <= bottom for x, y in points))
            # a longer delay is drawn higher
            self.assertGreater(points[0][1], points[-1][1])
            self.assertLess(points[0][0], points[-1][0])
        texts = [text.text for text in root.iter(f"{SVG}text")]
        self.assertIn("A to Y, rise", texts)
        self.assertIn("A to Y, fall", texts)

    def test_a_broken_series_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "plot.svg"
            with self.assertRaises(DatasheetError):
                datasheet.write_plot(path, "delay", [("tt", [("A", "#000000", False, [1, 2], [1, math.nan])])], "x", "y")
            with self.assertRaises(DatasheetError):
                datasheet.write_plot(path, "delay", [("tt", [])], "x", "y")
            self.assertFalse(path.exists())


class WorstTest(unittest.TestCase):
    def test_each_sense_in_both_orders(self):
        for values in ([-3.27, 0.49], [0.49, -3.27]):
            self.assertEqual(datasheet.worst(values, "magnitude"), -3.27)
            self.assertEqual(datasheet.worst(values, "greatest"), 0.49)
            self.assertEqual(datasheet.worst(values, "least"), -3.27)

    def test_nothing_or_a_nan_is_refused(self):
        with self.assertRaises(DatasheetError):
            datasheet.worst([], "greatest")
        with self.assertRaises(DatasheetError):
            datasheet.worst([1.0, math.nan], "greatest")

    def test_the_slower_side_state_edge_by_edge(self):
        for delays in ({"dut_a": [175.0, 160.0], "dut_b": [150.0, 183.0], "kit_a": [1.0, 2.0]},
                       {"kit_a": [1.0, 2.0], "dut_b": [150.0, 183.0], "dut_a": [175.0, 160.0]}):
            self.assertEqual(datasheet.slowest_edges(delays, "dut"), [175.0, 183.0])

    def test_the_worse_swing_and_tail_in_both_orders(self):
        swing = {"min": 240, "max": 380}
        self.assertEqual(datasheet.spec_cell([283.07, 304.86], swing, "swing"), "283.1 to 304.9")
        self.assertEqual(datasheet.spec_cell([304.86, 283.07], swing, "swing"), "283.1 to 304.9")
        self.assertEqual(datasheet.spec_cell([230.0, 304.86], swing, "swing"), "**230.0 to 304.9, missed**")
        tail = {"min": -10, "max": 10}
        self.assertEqual(datasheet.spec_cell([1.95, -2.34], tail, "tail"), "-2.3")
        self.assertEqual(datasheet.spec_cell([-2.34, 1.95], tail, "tail"), "-2.3")
        toggle = {"min": 1.0}
        self.assertEqual(datasheet.spec_cell([1.57, 0.95], toggle, "toggle"), "**0.950, missed**")


class KitCheckTest(unittest.TestCase):
    # sg13g2_buf_1 at tt, 96.6 ps and 108 fF: a point of the kit's grid
    RISE = datasheet.Table([0.0186, 0.0966], [0.065, 0.108], [[0.30, 0.350969], [0.33, 0.385024]])
    FALL = datasheet.Table([0.0186, 0.0966], [0.065, 0.108], [[0.25, 0.296146], [0.28, 0.330515]])

    def check(self, rise, fall):
        return datasheet.kit_check([rise, fall], self.RISE, self.FALL, 0.0966, 0.108, nearer=True)

    def test_a_close_bench_passes(self):
        expected = self.check(376.0, 321.0)
        self.assertAlmostEqual(expected[0], 385.024)
        self.assertAlmostEqual(expected[1], 330.515)

    def test_a_factor_of_two_fails(self):
        with self.assertRaisesRegex(DatasheetError, "rise"):
            self.check(2 * 376.0, 321.0)
        with self.assertRaisesRegex(DatasheetError, "fall"):
            self.check(376.0, 321.0 / 2)

    def test_swapped_edges_fail(self):
        with self.assertRaises(DatasheetError):
            self.check(321.0, 376.0)

    def test_near_the_other_edge_fails_within_the_tolerance(self):
        with self.assertRaisesRegex(DatasheetError, "nearer the Liberty's other edge"):
            datasheet.kit_check([355.0, 321.0], self.RISE, self.FALL, 0.0966, 0.108, nearer=True)


class EdgeTest(unittest.TestCase):
    def waves(self, rise_at, fall_at, low, high):
        up, down, end = (moment * 1e-9 for moment in datasheet.timeline())
        times = [0.0, up, rise_at - 1e-12, rise_at + 1e-12, down, fall_at - 1e-12, fall_at + 1e-12, end]
        output = [low, low, low, high, high, high, low, low]
        return {"time": times, "v(a)": [0.0] * len(times), "v(y)": output}

    def test_delays_from_the_middle_of_the_ramp(self):
        corner = datasheet.CORNERS[0]
        up, down, _ = (moment * 1e-9 for moment in datasheet.timeline())
        middle = datasheet.ramp_ns() * 1e-9 / 2
        waves = self.waves(up + middle + 40e-12, down + middle + 55e-12, 0.9, 1.2)
        rise, fall = datasheet.edge_delays(waves, ("dut", "a", "y", "cml"), corner, "DLY1")
        self.assertAlmostEqual(rise, 40.0, places=3)
        self.assertAlmostEqual(fall, 55.0, places=3)

    def test_an_output_that_stays_put_fails(self):
        corner = datasheet.CORNERS[0]
        up, down, _ = (moment * 1e-9 for moment in datasheet.timeline())
        waves = self.waves(up + 1e-10, down + 1e-10, 0.9, 0.95)
        with self.assertRaisesRegex(DatasheetError, "DLY1 at tt: y should rise"):
            datasheet.edge_delays(waves, ("dut", "a", "y", "cml"), corner, "DLY1")


class LogTest(unittest.TestCase):
    def test_a_clean_log_passes(self):
        datasheet.screen_log("Circuit: edges\nNo. of Data Rows : 3171\n", "DLY1", "tt", "edges.log")

    def test_failure_words_name_cell_and_corner(self):
        for line in ("Warning: singular matrix", "Error: unknown subckt", "doAnalyses: TRAN:  Timestep too small; "
                     "transient op started", "simulation aborted", "could not find a valid modelname"):
            with self.assertRaisesRegex(DatasheetError, "CM42_COUT at ss"):
                datasheet.screen_log(f"Circuit: edges\n{line}\n", "CM42_COUT", "ss", "edges.log")

    def test_an_exit_code_fails(self):
        with self.assertRaisesRegex(DatasheetError, "ended with 1"):
            datasheet.screen_log("", "DLY1", "ss", "edges.log", 1)


class FigureTest(unittest.TestCase):
    def test_no_blank_in_place_of_a_figure(self):
        for value in (None, math.nan, math.inf):
            with self.assertRaises(DatasheetError):
                datasheet.number_text(value)

    def test_significant_digits(self):
        self.assertEqual(datasheet.number_text(48248.1), "48200")
        self.assertEqual(datasheet.number_text(0.0960123), "0.0960")
        self.assertEqual(datasheet.number_text(44.2896, 4), "44.29")
        self.assertEqual(datasheet.signed_text(0.4922), "+0.49")


if __name__ == "__main__":
    unittest.main()
