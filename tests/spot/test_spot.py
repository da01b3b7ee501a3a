import contextlib
import io
import math
import re
import shutil
import tempfile
import unittest
from pathlib import Path

import liberty_spot as spot

CASES = Path(__file__).resolve().parents[1] / "cases" / "spot"
TT = CASES / "odlay_tt_1p20V_25C.lib"
LOGIC = CASES / "logic.lib"


def changed(path, old, new, count=1):
    text = path.read_text()
    if text.count(old) < count:
        raise AssertionError(f"{old!r} is not in {path.name} {count} times")
    return text.replace(old, new, count)


def read_text(text, name="odlay_tt_1p20V_25C.lib"):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / name
        path.write_text(text)
        return spot.read_library(path)


def plan_of(path, cell):
    _, plans = spot.read_library(path)
    return next(p for p in plans if p.cell == cell)


# waveforms of a buffer as ngspice would write them

CHARGE = 30e-15
STANDING = 20e-6
LOAD = 0.04e-12


def pwl(points, t):
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def buffer_columns(vdd, rise=(0.25, 0.5), fall=(0.27, 0.45), flat=False):
    """Columns in SI units of one up and down run at the far corner: YP ramps straight with the
    given (delay, slew) in ns, YN mirrors it, and the supply draws CHARGE in a triangle on each edge."""
    ramp, up, down, end = spot.timeline(0.5)
    low = vdd - spot.INPUT_SWING
    rise_at = up + ramp / 2 + rise[0]
    fall_at = down + ramp / 2 + fall[0]
    rise_half = rise[1] / (spot.SLEW_HIGH - spot.SLEW_LOW) / 2
    fall_half = fall[1] / (spot.SLEW_HIGH - spot.SLEW_LOW) / 2
    top = low if flat else vdd
    output = [(0, low), (rise_at - rise_half, low), (rise_at + rise_half, top), (fall_at - fall_half, top), (fall_at + fall_half, low)]
    width = 0.1
    peak = CHARGE / (width * 1e-9)
    pulse = [(0, 0.0)]
    for centre in (rise_at, fall_at):
        pulse += [(centre - width, 0.0), (centre, peak), (centre + width, 0.0)]
    pulse.append((end + 1, 0.0))
    breaks = {t for t, _ in output + pulse}
    times = sorted({round(k * 0.002, 9) for k in range(int((end + 0.05) / 0.002) + 1)} | {t for t in breaks if t <= end + 0.05})
    yp = [pwl(output, t) for t in times]
    return {
        "time": [t * 1e-9 for t in times],
        "v(yp)": yp,
        "v(yn)": [low + vdd - v for v in yp],
        "i(vcell)": [-STANDING - pwl(pulse, t) for t in times],
    }


def write_raw(path, columns):
    names = list(columns)
    points = len(columns["time"])
    lines = ["Title: buffer", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def fake_ngspice(note="Note: Simulation executed from .control section", **shape):
    def simulate(folder, deck, spiceinit):
        folder.mkdir(parents=True, exist_ok=True)
        vdd = float(re.search(r"^vcell cell 0 (\S+)$", deck, re.M).group(1))
        if "\nop\n" in deck:
            return 0, f"{note}\ni(vcell) = {-STANDING:e}\n"
        write_raw(folder / "spot.raw", buffer_columns(vdd, **shape))
        return 0, f"{note}\n"

    return simulate


def no_kit():
    return Path("models"), Path("spiceinit")



# an ASCII rawfile of three points, as ngspice writes it
RAW = """Title: spot buf edges at tt
Command: ngspice-45
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 3
Variables:
	0	time	time
	1	v(yp)	voltage
	2	v(yn)	voltage
	3	i(vcell)	current
Values:
 0	0.000000000000000e+00
	9.000000000000000e-01
	1.200000000000000e+00
	-2.000000000000000e-05

 1	1.000000000000000e-12
	9.500000000000000e-01
	1.150000000000000e+00
	-2.500000000000000e-05

 2	2.000000000000000e-12
	1.200000000000000e+00
	9.000000000000000e-01
	-2.000000000000000e-05

"""

class LibertyReading(unittest.TestCase):
    def test_case_libraries_read(self):
        corner, plans = spot.read_library(TT)
        self.assertEqual((corner.name, corner.mos, corner.res, corner.vdd, corner.temperature), ("tt", "mos_tt", "res_typ", 1.2, 25.0))
        self.assertEqual([p.cell for p in plans], ["BUF"])
        arc = plans[0].arc
        self.assertEqual((arc.pin, arc.related), ("YP", "AP"))
        self.assertEqual(arc.tables["cell_fall"].corner(), (0.5, 0.04, 0.27))
        self.assertEqual(arc.tables["rise_power"].corner(), (0.5, 0.04, -0.0108))
        self.assertEqual(plans[0].leakage, [((False,), 24000.0), ((True,), 24000.0)])
        corner, _ = spot.read_library(CASES / "odlay_ss_1p08V_125C.lib")
        self.assertEqual((corner.mos, corner.res, corner.vdd, corner.temperature), ("mos_ss", "res_wcs", 1.08, 125.0))

    def test_missing_library_fails(self):
        with self.assertRaisesRegex(spot.SpotError, "no such file"):
            spot.read_library(CASES / "odlay_tt_1p32V_25C.lib")

    def test_unparsed_lines_fail(self):
        line = TT.read_text().split("area : 148.781;")[0].count("\n") + 1
        with self.assertRaisesRegex(spot.SpotError, rf":{line}: cannot read the statement area"):
            read_text(changed(TT, "area : 148.781;", "area 148.781;"))
        with self.assertRaisesRegex(spot.SpotError, "cannot read the statement"):
            read_text(changed(TT, "      direction : output;\n", "      direction : output;\n      stray words\n"))
        with self.assertRaisesRegex(spot.SpotError, "set twice"):
            read_text(changed(TT, "      direction : output;\n", "      direction : output;\n      direction : input;\n"))
        with self.assertRaisesRegex(spot.SpotError, "unreadable text"):
            read_text(changed(TT, 'function : "AP";', 'function : "AP;'))
        with self.assertRaisesRegex(spot.SpotError, "the file ends inside library"):
            read_text(TT.read_text().rstrip().removesuffix("}"))
        with self.assertRaisesRegex(spot.SpotError, "after the library group"):
            read_text(TT.read_text() + "cell (X) { }\n")

    def test_tables_of_the_wrong_size_fail(self):
        with self.assertRaisesRegex(spot.SpotError, r"1 rows \(2\) for a 2x2 grid"):
            read_text(changed(TT, '"0.1, 0.2", \\\n            "0.15, 0.25"', '"0.1, 0.2"'))
        with self.assertRaisesRegex(spot.SpotError, r"rows \(2x1\) for a 2x2 grid"):
            read_text(changed(TT, '"0.15, 0.25"', '"0.15"'))
        with self.assertRaisesRegex(spot.SpotError, "not a number"):
            read_text(changed(TT, '"0.15, 0.25"', '"0.15, 0.2x5"'))
        with self.assertRaisesRegex(spot.SpotError, "no template"):
            read_text(changed(TT, "cell_rise (delay_2x2)", "cell_rise (delay_5x5)"))
        with self.assertRaisesRegex(spot.SpotError, "indexes"):
            read_text(changed(TT, "variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;"))
        # an energy table on the delay tables' slew variable, which OpenSTA's report_power refuses
        with self.assertRaisesRegex(spot.SpotError, "indexes input_net_transition and total_output_net_capacitance, not input_transition_time"):
            read_text(changed(TT, "variable_1 : input_transition_time;", "variable_1 : input_net_transition;"))

    def test_missing_arcs_fail(self):
        text = TT.read_text()
        yn = text.index("    pin (YN)")
        timing = text.index("      timing () {", yn)
        power = text.index("      internal_power () {", yn)
        with self.assertRaisesRegex(spot.SpotError, "pin YN: the function reads AP/AN but 0 timing arcs"):
            read_text(text[:timing] + text[power:])
        closing = text.index("      }\n    }\n", power)
        with self.assertRaisesRegex(spot.SpotError, "pin YN: no internal_power from AN"):
            read_text(text[:power] + text[closing + len("      }\n"):])
        table = text.index("        fall_transition", yn)
        with self.assertRaisesRegex(spot.SpotError, "0 fall_transition tables"):
            read_text(text[:table] + text[text.index("        }\n", table) + len("        }\n"):])
        with self.assertRaisesRegex(spot.SpotError, "no function"):
            read_text(changed(TT, '      function : "AN";\n', ""))

    def test_leakage_states_fail_when_missing_illegal_or_twice(self):
        with self.assertRaisesRegex(spot.SpotError, r"two leakage states of the code !AP&AN"):
            read_text(changed(TT, '"AP&!AN"', '"!AP&AN"'))
        with self.assertRaisesRegex(spot.SpotError, "no legal code"):
            read_text(changed(TT, '"AP&!AN"', '"AP&AN"'))
        with self.assertRaisesRegex(spot.SpotError, "does not set"):
            read_text(changed(TT, '"AP&!AN"', '"AP"'))
        text = TT.read_text()
        group = text[text.index("    leakage_power () {"):text.index("    pin (AP)")]
        with self.assertRaisesRegex(spot.SpotError, "no leakage state !AP&AN"):
            read_text(text.replace(group, ""))

    def test_units_thresholds_and_corner_must_be_as_measured(self):
        with self.assertRaisesRegex(spot.SpotError, "time_unit"):
            read_text(changed(TT, 'time_unit : "1ns";', 'time_unit : "1ps";'))
        with self.assertRaisesRegex(spot.SpotError, "capacitive_load_unit"):
            read_text(changed(TT, "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"))
        with self.assertRaisesRegex(spot.SpotError, "slew_lower_threshold_pct_rise is 10"):
            read_text(changed(TT, "slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;"))
        with self.assertRaisesRegex(spot.SpotError, "names no corner"):
            read_text(changed(TT, "library (odlay_tt_1p20V_25C)", "library (odlay_nokit_1p20V_25C)"))
        with self.assertRaisesRegex(spot.SpotError, "disagree with the name"):
            read_text(changed(TT, "nom_voltage : 1.2;", "nom_voltage : 1.08;"))


class Functions(unittest.TestCase):
    def test_majority_legs_have_two_side_states_each(self):
        pairs = [spot.Pair(f"X{i}P", f"X{i}N") for i in range(3)]
        p_leg = spot.parse_function("(X0P & X1P) | (X0P & X2P) | (X1P & X2P)")
        n_leg = spot.parse_function("(X0N | X1N) & (X0N | X2N) & (X1N | X2N)")
        for switching in range(3):
            for tree, related_is_p in ((p_leg, True), (n_leg, False)):
                states, positive = spot.sensitising_states(tree, pairs, switching, related_is_p, "MAJ")
                self.assertTrue(positive)
                self.assertEqual(len(states), 2)
                for state in states:
                    self.assertFalse(state[switching])
                    self.assertEqual(sum(state), 1)
        plan = plan_of(LOGIC, "MAJ")
        self.assertEqual(plan.arc.states, [(False, False, True), (False, True, False)])
        self.assertTrue(all(plan.arc.rises_up.values()), "CP rises as X0P rises")

    def test_inverter_is_negative_and_falls_on_the_up_edge(self):
        plan = plan_of(LOGIC, "INV")
        self.assertFalse(plan.arc.positive)
        self.assertEqual(plan.arc.rises_up, {(False,): False})
        self.assertTrue(plan.single["Y"])
        with self.assertRaisesRegex(spot.SpotError, "timing_sense positive_unate disagrees"):
            read_text(changed(LOGIC, "timing_sense : negative_unate;", "timing_sense : positive_unate;"))

    def test_precedence_and_forms(self):
        values = {"A": True, "B": False, "C": False}
        self.assertTrue(spot.evaluate(spot.parse_function("A | B & C"), values))
        self.assertFalse(spot.evaluate(spot.parse_function("(A | B) & C"), values))
        self.assertTrue(spot.evaluate(spot.parse_function("A B' + C"), values))
        self.assertFalse(spot.evaluate(spot.parse_function("!(A ^ C)"), values))
        self.assertTrue(spot.evaluate(spot.parse_function("A * !B * !C"), values))

    def test_garbled_or_unusable_functions_fail(self):
        pairs = [spot.Pair("AP", "AN"), spot.Pair("BP", "BN")]
        for text in ("(AP & BP", "AP &", "AP $ BP", "", "AP)"):
            with self.assertRaises(spot.SpotError, msg=text):
                spot.parse_function(text)
        with self.assertRaisesRegex(spot.SpotError, "not unate"):
            spot.sensitising_states(spot.parse_function("AP ^ BP"), pairs, 0, True, "XOR")
        with self.assertRaisesRegex(spot.SpotError, "does not depend"):
            spot.sensitising_states(spot.parse_function("BP"), pairs, 0, True, "BUF")
        with self.assertRaisesRegex(spot.SpotError, "no input pin"):
            spot.evaluate(spot.parse_function("CP"), spot.pin_values(pairs, (True, False)))

    def test_when_states_map_to_codes(self):
        pairs = [spot.Pair("X0P", "X0N"), spot.Pair("X1P", "X1N")]
        self.assertEqual(spot.code_of_when(pairs, "X0P&!X0N&!X1P&X1N"), (True, False))
        self.assertEqual(spot.when_of(pairs, (False, True)), "!X0P&X0N&X1P&!X1N")
        with self.assertRaisesRegex(spot.SpotError, "no input pairs"):
            spot.code_of_when(pairs, "X0P&!X0N&!X1P&X1N&Z")


class Limits(unittest.TestCase):
    def item(self, liberty, spot_value, share, floor):
        return spot.Item("tt", "BUF", "test", "u", liberty, spot_value, share, floor).passes()

    def test_time_just_past_five_percent_fails_each_way(self):
        for sign in (1, -1):
            self.assertFalse(self.item(0.3, 0.3 + sign * 0.01501, spot.TIME_SHARE, spot.TIME_FLOOR))
            self.assertTrue(self.item(0.3, 0.3 + sign * 0.01499, spot.TIME_SHARE, spot.TIME_FLOOR))

    def test_time_just_past_two_picoseconds_fails_each_way(self):
        for sign in (1, -1):
            self.assertFalse(self.item(0.02, 0.02 + sign * 0.00201, spot.TIME_SHARE, spot.TIME_FLOOR))
            self.assertTrue(self.item(0.02, 0.02 + sign * 0.00199, spot.TIME_SHARE, spot.TIME_FLOOR))

    def test_energy_limits_each_way_and_a_factor_of_two(self):
        for sign in (1, -1):
            self.assertFalse(self.item(-0.03, -0.03 + sign * 0.001501, spot.ENERGY_SHARE, spot.ENERGY_FLOOR))
            self.assertTrue(self.item(-0.03, -0.03 + sign * 0.001499, spot.ENERGY_SHARE, spot.ENERGY_FLOOR))
            self.assertFalse(self.item(0.002, 0.002 + sign * 0.000201, spot.ENERGY_SHARE, spot.ENERGY_FLOOR))
            self.assertTrue(self.item(0.002, 0.002 + sign * 0.000199, spot.ENERGY_SHARE, spot.ENERGY_FLOOR))
        for liberty in (-0.029, 0.0148, 0.0044, 0.0011):
            self.assertFalse(self.item(liberty, 2 * liberty, spot.ENERGY_SHARE, spot.ENERGY_FLOOR))
            self.assertFalse(self.item(liberty, liberty / 2, spot.ENERGY_SHARE, spot.ENERGY_FLOOR))

    def test_leakage_limits_each_way_and_a_factor_of_two(self):
        for sign in (1, -1):
            self.assertFalse(self.item(24000, 24000 + sign * 1201, spot.LEAKAGE_SHARE, spot.LEAKAGE_FLOOR))
            self.assertTrue(self.item(24000, 24000 + sign * 1199, spot.LEAKAGE_SHARE, spot.LEAKAGE_FLOOR))
        self.assertFalse(self.item(24000, 48000, spot.LEAKAGE_SHARE, spot.LEAKAGE_FLOOR))
        self.assertFalse(self.item(24000, 12000, spot.LEAKAGE_SHARE, spot.LEAKAGE_FLOOR))

    def test_no_measurement_is_never_a_pass(self):
        item = spot.Item("tt", "BUF", "test", "ns", 0.3, math.nan, spot.TIME_SHARE, spot.TIME_FLOOR)
        self.assertFalse(item.passes())
        self.assertTrue(item.line().endswith("spot none, FAIL"))


class SideStates(unittest.TestCase):
    def test_slowest_in_either_order(self):
        self.assertEqual(spot.slowest([0.333, 0.329]), 0)
        self.assertEqual(spot.slowest([0.329, 0.333]), 1)
        self.assertEqual(spot.slowest([0.33, 0.33]), 0)
        for bad in ([], [0.33, math.nan]):
            with self.assertRaises(spot.SpotError):
                spot.slowest(bad)

    def test_items_take_the_slower_state_with_its_slew_and_energy(self):
        corner, _ = spot.read_library(LOGIC)
        plan = plan_of(LOGIC, "MAJ")
        first, second = plan.arc.states
        slow = {"rise": (0.333, 0.405, -0.0298), "fall": (0.335, 0.359, -0.0296)}
        fast = {"rise": (0.329, 0.402, -0.0297), "fall": (0.331, 0.355, -0.0295)}
        for runs, chosen in (({first: slow, second: fast}, "X1P=0 X2P=1"), ({first: fast, second: slow}, "X1P=1 X2P=0"), ({second: slow, first: fast}, "X1P=1 X2P=0")):
            items = {i.what.split()[3]: i for i in spot.timing_items(corner, plan, runs)}
            self.assertEqual(set(items), {"cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power"})
            self.assertEqual(items["cell_rise"].spot, 0.333)
            self.assertEqual(items["rise_transition"].spot, 0.405)
            self.assertEqual(items["fall_power"].spot, -0.0296)
            self.assertTrue(items["cell_fall"].what.endswith(chosen), items["cell_fall"].what)

    def test_each_edge_chooses_its_own_state(self):
        corner, _ = spot.read_library(LOGIC)
        plan = plan_of(LOGIC, "MAJ")
        first, second = plan.arc.states
        runs = {first: {"rise": (0.34, 0.4, -0.03), "fall": (0.30, 0.3, -0.03)}, second: {"rise": (0.31, 0.4, -0.03), "fall": (0.33, 0.3, -0.03)}}
        items = {i.what.split()[3]: i for i in spot.timing_items(corner, plan, runs)}
        self.assertEqual((items["cell_rise"].spot, items["cell_fall"].spot), (0.34, 0.33))

    def test_no_runs_give_items_without_measurement(self):
        corner, plans = spot.read_library(TT)
        items = spot.timing_items(corner, plans[0], None)
        self.assertEqual(len(items), 6)
        self.assertFalse(any(i.passes() for i in items))


class Measurement(unittest.TestCase):
    def wave(self, points, name="v(yp)"):
        times = [k * 1e-12 for k in range(12001)]
        return spot.Wave(times, [pwl([(t * 1e-9, v) for t, v in points], t) for t in times], name)

    def test_differential_edge_uses_its_own_swing(self):
        wave = self.wave([(0, 0.9), (1.0, 0.9), (1.5, 1.2)])
        delay, slew = spot.measure_timing(wave, True, False, 1.2, 0.2e-9, 0.8e-9, 6e-9)
        self.assertAlmostEqual(delay * 1e9, 1.25 - 0.6, places=6)
        self.assertAlmostEqual(slew * 1e9, 0.3, places=6)
        falling = self.wave([(0, 1.2), (1.0, 1.2), (2.0, 0.9)])
        delay, slew = spot.measure_timing(falling, False, False, 1.2, 0.2e-9, 0.8e-9, 6e-9)
        self.assertAlmostEqual(delay * 1e9, 1.5 - 0.6, places=6)
        self.assertAlmostEqual(slew * 1e9, 0.6, places=6)

    def test_single_output_uses_the_rails(self):
        wave = self.wave([(0, 0.0), (1.0, 0.0), (2.0, 1.2), (3.0, 1.08)])
        delay, slew = spot.measure_timing(wave, True, True, 1.2, 0.2e-9, 0.8e-9, 6e-9)
        self.assertAlmostEqual(delay * 1e9, 1.5 - 0.6, places=6)
        self.assertAlmostEqual(slew * 1e9, 0.6, places=6)
        short = self.wave([(0, 0.0), (1.0, 0.0), (2.0, 0.9)])
        with self.assertRaisesRegex(spot.SpotError, "does not rise through 0.9600"):
            spot.measure_timing(short, True, True, 1.2, 0.2e-9, 0.8e-9, 6e-9)

    def test_an_edge_the_wrong_way_or_too_small_fails(self):
        rising = self.wave([(0, 0.9), (1.0, 0.9), (1.5, 1.2)])
        with self.assertRaisesRegex(spot.SpotError, "should fall"):
            spot.measure_timing(rising, False, False, 1.2, 0.2e-9, 0.8e-9, 6e-9)
        small = self.wave([(0, 0.9), (1.0, 0.9), (1.5, 1.0)])
        with self.assertRaisesRegex(spot.SpotError, "should rise"):
            spot.measure_timing(small, True, False, 1.2, 0.2e-9, 0.8e-9, 6e-9)

    def test_energy_less_static_power_and_the_rising_load(self):
        supply = self.wave([(0, -20e-6), (1.0, -20e-6), (1.1, -320e-6), (1.2, -20e-6)], "i(vcell)")
        yp = self.wave([(0, 0.9), (1.0, 0.9), (1.5, 1.2)])
        yn = self.wave([(0, 1.2), (1.0, 1.2), (1.5, 0.9)], "v(yn)")
        energy, switched = spot.measure_energy(supply, [yp, yn], 1.2, 0.04e-12, 0.2e-9, 6e-9)
        # 30 fC at 1.2 V is 36 fJ, less 40 fF times 1.2 V squared for YP
        self.assertAlmostEqual(energy * 1e15, 36.0 - 57.6, places=6)
        self.assertEqual(switched, 2)

    def test_a_run_of_a_buffer_is_measured(self):
        corner, plans = spot.read_library(TT)
        found = spot.measure_run(buffer_columns(1.2), plans[0], (False,), corner, 0.5, 0.04)
        for edge, expected in (("rise", (0.25, 0.5, -0.0108)), ("fall", (0.27, 0.45, -0.0108))):
            for got, want in zip(found[edge], expected):
                self.assertAlmostEqual(got, want, places=6, msg=edge)

    def test_raw_files(self):
        text = RAW
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "spot.raw"
            path.write_text(text)
            columns = spot.read_raw(path)
            self.assertEqual(columns["time"], [0.0, 1e-12, 2e-12])
            self.assertEqual(columns["i(vcell)"], [-2e-05, -2.5e-05, -2e-05])
            for garbled in (text.replace("No. Points: 3", "No. Points: 4"), text.replace("\t-2.500000000000000e-05\n", ""),
                            text.replace("Flags: real", "Flags: complex"), text.replace("9.500000000000000e-01", "nan"),
                            text.replace(" 1\t1.0", " 7\t1.0"), text.split("Values:")[0]):
                path.write_text(garbled)
                with self.assertRaises(spot.SpotError):
                    spot.read_raw(path)
            with self.assertRaisesRegex(spot.SpotError, "no such file"):
                spot.read_raw(Path(folder) / "none.raw")

    def test_failed_runs_are_found_in_any_case(self):
        for line in ("Error: unknown subckt", "WARNING: vector not available", "simulation ABORTED", "Fatal error", "xdut.x1 not found",
                     "could not find", "Cannot open file", "Note: Transient op started", "tran: Timestep too small"):
            self.assertEqual(spot.failed_lines(f"Circuit: spot buf\n{line}\ni(vcell) = -1e-05\n"), [line])
        self.assertEqual(spot.failed_lines("Note: No compatibility mode selected!\nNote: Simulation executed from .control section\n"), [])

    def test_printed_current_once(self):
        self.assertEqual(spot.printed_current("Note\ni(vcell) = -2.000000e-05\n"), -2e-05)
        for log in ("Note\n", "i(vcell) = -2e-05\ni(vcell) = -2e-05\n", "i(vcell) = nan\n"):
            with self.assertRaises(spot.SpotError):
                spot.printed_current(log)


class Decks(unittest.TestCase):
    def test_edge_deck_of_a_buffer(self):
        corner, plans = spot.read_library(TT)
        ports = spot.subckt_ports(CASES / "extracted" / "BUF.spice", "BUF")
        bias = spot.subckt_ports(CASES / "extracted" / "BIASREF.spice", "BIASREF")
        deck = spot.edge_deck(plans[0], corner, (False,), 0.5, 0.04, Path("models"), [Path("BUF.spice")], ports, bias)
        for line in ("xbias iref biasset fixture 0 BIASREF", "ebias bias 0 biasset 0 1", "ibias fixture iref 10u", "vcell cell 0 1.2",
                     "vfixture fixture 0 1.2",
                     "xdut AP AN YP YN bias cell 0 BUF", "cloadYP YP 0 0.04p", "cloadYN YN 0 0.04p", "set num_threads=1",
                     ".lib models/cornerMOSlv.lib mos_tt", ".lib models/cornerRES.lib res_typ", ".temp 25"):
            self.assertIn(line + "\n", deck)
        self.assertIn("vAP AP 0 pwl(0n 0.9 0.2n 0.9 1.03333n 1.2 6.03333n 1.2 6.86667n 0.9)", deck)
        self.assertIn("vAN AN 0 pwl(0n 1.2 0.2n 1.2 1.03333n 0.9 6.03333n 0.9 6.86667n 1.2)", deck)

    def test_side_state_and_leakage_levels(self):
        corner, _ = spot.read_library(LOGIC)
        plan = plan_of(LOGIC, "MAJ")
        ports = ["X0P", "X0N", "X1P", "X1N", "X2P", "X2N", "CP", "CN", "VBN", "VDD", "VSS"]
        bias = ["IREF", "VBN", "VDD", "VSS"]
        deck = spot.edge_deck(plan, corner, (False, True, False), 0.5, 0.04, Path("models"), [], ports, bias)
        for line in ("vX1P X1P 0 1.2", "vX1N X1N 0 0.9", "vX2P X2P 0 0.9", "vX2N X2N 0 1.2"):
            self.assertIn(line + "\n", deck)
        self.assertNotIn("vX0P X0P 0 1.2", deck)
        deck = spot.leakage_deck(plan, corner, (True, False, True), Path("models"), [], ports, bias)
        for line in ("vX0P X0P 0 1.2", "vX0N X0N 0 0.9", "vX1P X1P 0 0.9", "vX2N X2N 0 0.9", "op", "print i(vcell)"):
            self.assertIn(line + "\n", deck)

    def test_ports_must_match(self):
        plan = plan_of(TT, "BUF")
        with self.assertRaisesRegex(spot.SpotError, "port ZP is no pin"):
            spot.instance(plan, ["AP", "AN", "YP", "YN", "ZP", "VBN", "VDD", "VSS"])
        with self.assertRaisesRegex(spot.SpotError, "no port YN"):
            spot.instance(plan, ["AP", "AN", "YP", "VBN", "VDD", "VSS"])
        with self.assertRaisesRegex(spot.SpotError, "BIASREF has the ports"):
            spot.fixture(["IREF", "VBN", "VDD"])
        with self.assertRaisesRegex(spot.SpotError, "no .subckt BUF"):
            spot.subckt_ports(CASES / "extracted" / "BIASREF.spice", "BUF")


class WholeCheck(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.lib = self.folder / "lib"
        self.lib.mkdir()
        for name in spot.LIBRARIES:
            shutil.copy(CASES / name, self.lib / name)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_check(self, simulate=None, kit=no_kit, extracted=CASES / "extracted"):
        lines = []
        passed = spot.check(self.lib, extracted, self.folder / "spot", 2, simulate or fake_ngspice(), kit, lines.append)
        self.assertTrue(lines[-1].startswith("pass" if passed else "FAIL"), lines[-1])
        return passed, lines

    def test_matching_runs_pass(self):
        passed, lines = self.run_check()
        self.assertTrue(passed, "\n".join(lines))
        self.assertEqual(len(lines), 17)
        self.assertIn("ss BUF leakage AP&!AN: liberty 21600 nW, spot 21600 nW", "\n".join(lines))

    def test_half_the_energy_fails(self):
        path = self.lib / "odlay_ss_1p08V_125C.lib"
        path.write_text(changed(path, '"-0.0011, -0.007128"', '"-0.0011, -0.003564"'))
        passed, lines = self.run_check()
        self.assertFalse(passed)
        self.assertEqual([line.split(":")[0] for line in lines if line.endswith("FAIL")], ["ss BUF YP from AP rise_power at 0.5 ns, 0.04 pF"])

    def test_slower_runs_fail(self):
        passed, lines = self.run_check(fake_ngspice(rise=(0.27, 0.5)))
        self.assertFalse(passed)
        self.assertEqual(sum("cell_rise" in line and line.endswith("FAIL") for line in lines), 2)

    def test_missing_library_fails(self):
        (self.lib / "odlay_ss_1p08V_125C.lib").unlink()
        passed, lines = self.run_check()
        self.assertFalse(passed)
        self.assertTrue(any("odlay_ss_1p08V_125C.lib: no such file" in line for line in lines))

    def test_garbled_library_fails(self):
        path = self.lib / "odlay_tt_1p20V_25C.lib"
        path.write_text(changed(path, "area : 148.781;", "area 148.781;"))
        passed, lines = self.run_check()
        self.assertFalse(passed)

    def test_a_cell_missing_at_one_corner_fails(self):
        path = self.lib / "odlay_ss_1p08V_125C.lib"
        text = path.read_text()
        path.write_text(text.replace("cell (BUF)", "cell (BUF2)"))
        passed, lines = self.run_check()
        self.assertFalse(passed)
        self.assertIn("FAIL BUF has arcs at tt but not at ss", lines)
        self.assertIn("FAIL BUF2 has arcs at ss but not at tt", lines)

    def test_ngspice_warning_fails(self):
        passed, lines = self.run_check(fake_ngspice(note="Warning: singular matrix"))
        self.assertFalse(passed)
        self.assertTrue(any("ngspice failed (exit 0): Warning: singular matrix" in line for line in lines))
        self.assertTrue(any("spot none, FAIL" in line for line in lines))

    def test_run_with_no_crossing_fails(self):
        passed, lines = self.run_check(fake_ngspice(flat=True))
        self.assertFalse(passed)
        self.assertTrue(any("should rise" in line for line in lines))

    def test_exit_status_fails(self):
        def refused(folder, deck, spiceinit):
            return 1, "Note: No compatibility mode selected!\n"

        passed, lines = self.run_check(refused)
        self.assertFalse(passed)
        self.assertTrue(any("ngspice failed (exit 1): no message" in line for line in lines))

    def test_crash_fails(self):
        def crash(folder, deck, spiceinit):
            raise RuntimeError("ngspice went away")

        passed, lines = self.run_check(crash)
        self.assertFalse(passed)
        self.assertTrue(any("crashed: RuntimeError: ngspice went away" in line for line in lines))

    def test_missing_tool_fails(self):
        def missing():
            raise spot.SpotError("ngspice is not on the PATH")

        passed, lines = self.run_check(kit=missing)
        self.assertFalse(passed)
        self.assertIn("FAIL ngspice is not on the PATH", lines)

    def test_missing_netlist_fails(self):
        extracted = self.folder / "extracted"
        extracted.mkdir()
        shutil.copy(CASES / "extracted" / "BIASREF.spice", extracted)
        passed, lines = self.run_check(extracted=extracted)
        self.assertFalse(passed)
        self.assertTrue(any("BUF.spice: no such file" in line for line in lines))

    def test_command_line_fails_without_libraries(self):
        empty = self.folder / "empty"
        empty.mkdir()
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            status = spot.main(["--lib", str(empty), "--extracted", str(empty), "--out", str(self.folder / "spot")])
        self.assertEqual(status, 1)
        self.assertTrue(printed.getvalue().splitlines()[-1].startswith("FAIL"))


if __name__ == "__main__":
    unittest.main()
