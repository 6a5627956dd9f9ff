import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def write_table(folder, name, columns):
    names = list(columns)
    rows = zip(*(columns[key] for key in names))
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def calibration_record(final=27, vdd=1.8, release=0.3e-6, trials=None, pd_falls=True, ready_rises=True):
    """A wake-up as the logic drives it: one trial a rising clock edge."""
    step = 1e-9
    count = 2000
    time = [index * step for index in range(count)]
    period = 100e-9
    start = release + 5 * period
    codes = trials if trials is not None else measure.expected_search(final)
    changes = [start + index * period for index in range(len(codes))]
    ready_at = start + 6 * period + 5e-9
    columns = {name: [] for name in ["time", "v(pd)", "v(ready)", "v(clk)", "v(pad)", "i(vpad)", "i(vsupply)"]}
    for bit in range(6):
        columns[f"v(code{bit})"] = []
    for t in time:
        code = 0
        for change, value in zip(changes, codes):
            if t >= change:
                code = value
        pd_high = t < release if pd_falls else t >= release
        ready = (t >= ready_at) if ready_rises else (t < ready_at)
        columns["time"].append(t)
        columns["v(pd)"].append(vdd if pd_high else 0.0)
        columns["v(ready)"].append(vdd if ready else 0.0)
        columns["v(clk)"].append(vdd if (t % period) < period / 2 else 0.0)
        columns["v(pad)"].append(0.9)
        columns["i(vpad)"].append(-0.9 / 50.0 if t >= ready_at else 0.0)
        columns["i(vsupply)"].append(-2e-3 if release <= t < ready_at else -1e-6)
        for bit in range(6):
            columns[f"v(code{bit})"].append(vdd if code >> bit & 1 else 0.0)
    return columns, changes[-1] - release


class Calibration(unittest.TestCase):
    def test_known_answer(self):
        columns, last = calibration_record(final=27)
        figures = measure.calibration(columns, 1.8)
        self.assertAlmostEqual(figures["code_final_us"], last * 1e6, delta=2e-3)
        self.assertAlmostEqual(figures["code_final_us"], 1.0, delta=2e-3)
        self.assertAlmostEqual(figures["r50_ohm"], 50.0, delta=0.01)
        self.assertAlmostEqual(figures["current_ma"], 2.0, delta=0.01)
        self.assertEqual(figures["code"], 27)
        self.assertEqual(figures["trace"], [32, 16, 24, 28, 26, 27])
        self.assertEqual(figures["search_errors"], 0)

    def test_search_in_the_wrong_order_is_flagged(self):
        columns, _ = calibration_record(trials=[1, 3, 7, 15, 31, 27])
        self.assertEqual(measure.calibration(columns, 1.8)["search_errors"], 1)

    def test_pd_rising_is_not_a_release(self):
        columns, _ = calibration_record(pd_falls=False)
        with self.assertRaises(measure.MeasureError):
            measure.calibration(columns, 1.8)

    def test_ready_falling_is_not_ready(self):
        columns, _ = calibration_record(ready_rises=False)
        with self.assertRaises(measure.MeasureError):
            measure.calibration(columns, 1.8)

    def test_missing_column_fails(self):
        columns, _ = calibration_record()
        del columns["v(code3)"]
        with self.assertRaises(measure.MeasureError):
            measure.calibration(columns, 1.8)


class Search(unittest.TestCase):
    def test_ends(self):
        self.assertEqual(measure.expected_search(0), [32, 16, 8, 4, 2, 1, 0])
        self.assertEqual(measure.expected_search(63), [32, 48, 56, 60, 62, 63])


def sweep(resistance, square):
    voltage = [index * 0.005 for index in range(0, 241)]
    current = [-(v / resistance + square * v * v) for v in voltage]
    return {"v-sweep": voltage, "i(vpad)": current}


def points(table, *indices):
    return {name: [values[index] for index in indices] for name, values in table.items()}


def small_signal(resistance, square, at):
    return 1 / (1 / resistance + 2 * square * at)


class Linearity(unittest.TestCase):
    def expected(self, resistance, square):
        low = small_signal(resistance, square, 0.2)
        high = small_signal(resistance, square, 0.9)
        return 100 * abs(low - high) / high

    def test_known_answer_and_worst_in_both_orders(self):
        mild, strong = (50.0, 2e-4), (35.0, 2e-3)
        for first, second in ((mild, strong), (strong, mild)):
            figures = measure.linearity({"50": sweep(*first), "35": sweep(*second)})
            worst = max(self.expected(*first), self.expected(*second))
            self.assertAlmostEqual(figures["r_change_pct"], worst, delta=0.01 * worst)
        self.assertGreater(self.expected(*strong), 2 * self.expected(*mild))

    def test_joined_points_give_the_known_answer(self):
        table = sweep(35.0, 2e-3)
        two = {"35": measure.joined(points(table, 38, 42), points(table, 178, 182))}
        whole = measure.linearity({"35": table})
        self.assertAlmostEqual(measure.linearity(two)["r_change_pct"], whole["r_change_pct"], places=9)
        self.assertAlmostEqual(whole["r_change_pct"], self.expected(35.0, 2e-3), delta=0.01)

    def test_joined_tables_out_of_order_or_unlike_fail(self):
        table = sweep(50.0, 1e-3)
        with self.assertRaises(measure.MeasureError):
            measure.joined(points(table, 178, 182), points(table, 38, 42))
        other = points(table, 178, 182)
        other["i(vother)"] = other.pop("i(vpad)")
        with self.assertRaises(measure.MeasureError):
            measure.joined(points(table, 38, 42), other)

    def test_sign_of_a_source_fails(self):
        table = sweep(50.0, 0.0)
        table["i(vpad)"] = [-value for value in table["i(vpad)"]]
        with self.assertRaises(measure.MeasureError):
            measure.linearity({"50": table})


def stress_table(peaks):
    time = [0.0, 1e-9, 2e-9]
    columns = {"time": time, "v(vdd)": [1.62, 1.62, 1.62]}
    for name, drain in peaks:
        columns[f"v(xnetwork.xarray.x{name}_drain)"] = [0.0, drain, 0.0]
        columns[f"v(xnetwork.xarray.x{name}_middle)"] = [0.0, 0.8, 0.0]
        columns[f"{name}_gate"] = [0.0, 0.02, 0.0]
    return columns


TWO_STACKS = os.path.join(CASES, "array_two_stacks.spice")


class Stress(unittest.TestCase):
    def test_worst_leg_in_both_orders(self):
        for order in ([("low", 2.0), ("high", 2.5)], [("high", 2.5), ("low", 2.0)]):
            worst, where = measure.stress(stress_table(order))
            self.assertAlmostEqual(worst, 1.7, places=6)
            self.assertEqual(where, "xnetwork.xarray.xhigh")

    def test_gate_drain_of_the_upper_device(self):
        table = stress_table([("leg", 1.0)])
        table["v(vdd)"] = [1.62, 1.62, 1.62]
        table["v(xnetwork.xarray.xleg_middle)"] = [0.0, 1.0, 0.0]
        worst, _ = measure.stress(table)
        self.assertAlmostEqual(worst, 1.62, places=6)

    def test_undershoot_below_ground(self):
        table = stress_table([("leg", -0.4)])
        table["v(vdd)"] = [1.98, 1.98, 1.98]
        table["v(xnetwork.xarray.xleg_middle)"] = [0.0, -0.3, 0.0]
        worst, _ = measure.stress(table)
        self.assertAlmostEqual(worst, 2.38, places=6)

    def test_triples_out_of_order_fail(self):
        table = stress_table([("leg", 2.0)])
        reordered = {key: table[key] for key in ["time", "v(vdd)", "v(xnetwork.xarray.xleg_middle)",
                                                 "v(xnetwork.xarray.xleg_drain)", "leg_gate"]}
        with self.assertRaises(measure.MeasureError):
            measure.stress(reordered)

    def test_every_stack_of_the_array(self):
        stacks = measure.array_stacks(TWO_STACKS)
        self.assertEqual(stacks, ["xnetwork.xarray.xlow", "xnetwork.xarray.xhigh"])
        worst, where = measure.stress(stress_table([("low", 2.0), ("high", 2.5)]), stacks)
        self.assertAlmostEqual(worst, 1.7, places=6)
        self.assertEqual(where, "xnetwork.xarray.xhigh")

    def test_missing_probe_fails(self):
        stacks = measure.array_stacks(TWO_STACKS)
        for present in ("low", "high"):
            with self.subTest(present=present):
                with self.assertRaises(measure.MeasureError):
                    measure.stress(stress_table([(present, 2.5)]), stacks)

    def test_empty_probe_fails(self):
        table = stress_table([("low", 2.0), ("high", 2.5)])
        table["v(xnetwork.xarray.xlow_middle)"] = []
        with self.assertRaises(measure.MeasureError):
            measure.stress(table, measure.array_stacks(TWO_STACKS))

    def test_array_without_stacks_fails(self):
        for name in ("garbled_number.txt", "absent.spice"):
            with self.subTest(name=name):
                with self.assertRaises(measure.MeasureError):
                    measure.array_stacks(os.path.join(CASES, name))


class Powerdown(unittest.TestCase):
    def test_supply_plus_pad(self):
        time = [index * 1e-9 for index in range(2001)]
        table = {"time": time, "i(vsupply)": [-1.2e-6] * len(time), "i(vpad)": [-0.3e-6] * len(time)}
        self.assertAlmostEqual(measure.mean_current(table, 1e-6, 2e-6), 1.5e-6, delta=1e-9)


def case(name):
    return measure.read_table(os.path.join(CASES, name))


def rows_at(table, start, stop):
    return [index for index, t in enumerate(table["time"]) if start <= t <= stop]


def trimmed(table, stop):
    keep = rows_at(table, 0.0, stop)
    return {name: [values[index] for index in keep] for name, values in table.items()}


def measure_command(bench, folder, *extra):
    command = [sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench, "--folder", folder, *extra]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run(command, capture_output=True, text=True, env=environment)


# settings_worst_7 and settings_worst_22: setting n from 1425 + 500 n ns, each
# change 25 ns before a clock edge; legs, bank and pad current follow 225 ns
# later. Every setting reads (65 - n)(1 + 0.002 sin n) ohm but for 7 and 22:
# +4% and -3% in the first, +3% and -4% in the second.
class Settings(unittest.TestCase):
    def test_known_answer_in_both_orders(self):
        for name, worst, setting in (("settings_worst_7.txt", 4.0, 7), ("settings_worst_22.txt", 4.0, 22)):
            with self.subTest(name=name):
                figures = measure.settings(case(name), 1.8)
                self.assertAlmostEqual(figures["worst_error_pct"], worst, delta=0.01)
                self.assertEqual(figures["worst_setting"], setting)
                self.assertEqual(figures["code"], 27)

    def test_every_setting_read_after_its_legs(self):
        rows = measure.settings(case("settings_worst_7.txt"), 1.8)["rows"]
        self.assertEqual([row[0] for row in rows], list(range(31)))
        for setting, ohm, error, bank in rows:
            expected = {7: 0.04, 22: -0.03}.get(setting, 0.002 * math.sin(setting))
            self.assertAlmostEqual(ohm, (65 - setting) * (1 + expected), delta=1e-3)
            self.assertAlmostEqual(error, 100 * expected, delta=1e-3)
            self.assertEqual(bank, min(63, max(0, math.floor(27.5 - 0.5 * 50 / (65 - setting) + 0.5))))

    def test_legs_behind_the_setting_fail(self):
        table = case("settings_worst_7.txt")
        for index in rows_at(table, 1425e-9 + 12 * 500e-9, 1425e-9 + 13 * 500e-9):
            table["v(xdut.leg_in11)"][index] = 0.0
        with self.assertRaises(measure.MeasureError):
            measure.settings(table, 1.8)

    def test_record_cut_short_fails(self):
        table = case("settings_worst_7.txt")
        last = 1425e-9 + 30 * 500e-9
        for stop in (last + 100e-9, last - 1e-9):
            with self.subTest(stop=stop):
                with self.assertRaises(measure.MeasureError):
                    measure.settings(trimmed(table, stop), 1.8)

    def test_code_change_fails(self):
        table = case("settings_worst_7.txt")
        for index in rows_at(table, 1425e-9 + 20 * 500e-9, 1.0):
            table["v(code5)"][index] = 1.8
        with self.assertRaises(measure.MeasureError):
            measure.settings(table, 1.8)

    def test_missing_column_fails(self):
        for name in ("v(xdut.leg_in3)", "v(xdut.bank_in2)", "v(setting4)", "i(vpad)"):
            with self.subTest(name=name):
                table = case("settings_worst_7.txt")
                del table[name]
                with self.assertRaises(measure.MeasureError):
                    measure.settings(table, 1.8)

    def test_command_prints_every_setting(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "settings_worst_22.txt"), os.path.join(folder, "settings.txt"))
            done = measure_command("settings", folder, "--vdd", "1.8")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("worst_error_pct = 4\n", done.stdout)
            self.assertIn("worst_setting = 22\n", done.stdout)
            self.assertIn("setting 22 ohm 41.2800 error -4.000% bank 27\n", done.stdout)
            self.assertEqual(len(re.findall(r"^setting \d+ ohm ", done.stdout, re.MULTILINE)), 31)
            self.assertNotEqual(measure_command("settings", folder).returncode, 0)
            shutil.copy(os.path.join(CASES, "settings_garbled.txt"), os.path.join(folder, "settings.txt"))
            done = measure_command("settings", folder, "--vdd", "1.8")
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("worst_error_pct", done.stdout)


# background_sequence: ready at 1350 ns; recal high from 1400 to 3500 ns,
# 3800 to 5400 ns and from 5700 ns; calibrations start at 1650, 4050 and
# 5950 ns and update nine cycles later, at 400, 432 and 385 ohm. V/I is 50
# ohm after wake-up, with a 51 ohm blip 5 ns before the falling clk edge at
# 2100.5 ns; 50.5 ohm after update 1, 55.08 after update 2 (2% above 54),
# and after update 3 a spike from 55.08 up to 70 ohm (1 to 1.5 ns after the
# edge), held to 2.5 ns, down to 48 ohm at 3 ns, in steps of 0.1 ns. The
# supply draws 2.43 mA while the replica is on and 2 uA otherwise, and 1 pC
# more after each update (10 uA falling to nothing from 102 to 302 ns after
# it). The average takes the 15 cycles from calibration 1's start to the
# last three idle cycles before recal falls, and 1009 idle cycles.
# background_crossing: wake-up at 432 ohm (54 ohm), one calibration at 385
# ohm to 48.1 ohm through the same spike, recal high to the end at 3500 ns.
UPDATE = 6850.5e-9
AVERAGE_UA = (9 * 2430 + 6 * 2 + 10 + 1009 * 2) / 1024


def pad_resistance(table, start, stop, shape):
    for index in rows_at(table, start, stop):
        table["i(vpad)"][index] = -0.9 / shape(table["time"][index])


class Background(unittest.TestCase):
    def test_known_answer(self):
        figures = measure.background(case("background_sequence.txt"), 1.8)
        self.assertAlmostEqual(figures["r50_ohm"], 50.5, delta=1e-3)
        self.assertAlmostEqual(figures["tracking_error_pct"], 2.0, delta=1e-3)
        self.assertAlmostEqual(figures["hold_pct"], 2.0, delta=1e-3)
        self.assertAlmostEqual(figures["glitch_ns"], 1.8532, delta=1e-3)
        self.assertAlmostEqual(figures["calibration_current_ma"], 2.1872, delta=1e-4)
        self.assertAlmostEqual(figures["idle_current_ua"], 2.0, delta=1e-3)
        self.assertAlmostEqual(figures["current_ua"], AVERAGE_UA, delta=1e-3)
        self.assertIn("update 2 at 432 ohm: code 27 to 18, bank 27 to 18, V/I 55.08 ohm", figures["lines"])
        self.assertIn("update 3 at 385 ohm: code 18 to 32, bank 18 to 32, V/I 48 ohm", figures["lines"])

    def test_hold_worst_in_both_orders(self):
        table = case("background_sequence.txt")
        pad_resistance(table, 2095.5e-9, 2095.5e-9, lambda t: 50.25)
        self.assertAlmostEqual(measure.background(table, 1.8)["hold_pct"], 1.0, delta=1e-3)

    def test_glitch_of_a_clean_step_and_of_a_dip(self):
        def step(t):
            share = min(1.0, max(0.0, (t - UPDATE - 1e-9) / 2e-9))
            return 55.08 + (48.0 - 55.08) * share

        def dip(t):
            corners = [(1.0, 55.08), (1.5, 30.0), (2.5, 30.0), (3.0, 48.0)]
            for (t0, r0), (t1, r1) in zip(corners, corners[1:]):
                if t0 <= (t - UPDATE) * 1e9 <= t1:
                    return r0 + (r1 - r0) * ((t - UPDATE) * 1e9 - t0) / (t1 - t0)
            return 55.08

        for shape, width in ((step, 0.54407), (dip, 1.87839)):
            with self.subTest(shape=shape.__name__):
                table = case("background_sequence.txt")
                pad_resistance(table, UPDATE, UPDATE + 3e-9, shape)
                self.assertAlmostEqual(measure.background(table, 1.8)["glitch_ns"], width, delta=1e-3)

    def test_coarse_steps_at_the_update_fail(self):
        table = case("background_sequence.txt")
        keep = [index for index, t in enumerate(table["time"])
                if not UPDATE < t < UPDATE + 10e-9 or index % 5 == 0]
        table = {name: [values[index] for index in keep] for name, values in table.items()}
        with self.assertRaises(measure.MeasureError):
            measure.background(table, 1.8)

    def test_aborted_calibration_fails(self):
        table = case("background_sequence.txt")
        for index in rows_at(table, 4050e-9 + 400e-9, 4950e-9 + 1.2e-9):
            table["v(xdut.replica_in)"][index] = 0.0
        with self.assertRaises(measure.MeasureError):
            measure.background(table, 1.8)

    def test_missing_calibration_or_column_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.background(trimmed(case("background_sequence.txt"), 5500e-9), 1.8)
        for name in ("v(external_resistor)", "v(xdut.replica_in)", "i(vsupply)", "v(recal)"):
            with self.subTest(name=name):
                table = case("background_sequence.txt")
                del table[name]
                with self.assertRaises(measure.MeasureError):
                    measure.background(table, 1.8)

    def test_too_few_idle_cycles_fail(self):
        table = case("background_crossing.txt")
        with self.assertRaises(measure.MeasureError):
            measure.background(trimmed(table, 2800e-9), 1.8, crossing=True)

    def test_crossing_alone(self):
        figures = measure.background(case("background_crossing.txt"), 1.8, crossing=True)
        self.assertAlmostEqual(figures["glitch_ns"], 1.8607, delta=1e-3)
        self.assertAlmostEqual(figures["current_ua"], AVERAGE_UA, delta=1e-3)
        self.assertNotIn("r50_ohm", figures)
        self.assertIn("update 1 at 385 ohm: code 18 to 32, bank 18 to 32, V/I 48.1 ohm", figures["lines"])
        with self.assertRaises(measure.MeasureError):
            measure.background(case("background_crossing.txt"), 1.8)

    def test_commands(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "background_sequence.txt"), os.path.join(folder, "background.txt"))
            done = measure_command("background", folder, "--vdd", "1.8")
            self.assertEqual(done.returncode, 0, done.stderr)
            for line in ("r50_ohm = 50.5\n", "tracking_error_pct = 2\n", "hold_pct = 2\n", "glitch_ns = 1.85316\n"):
                self.assertIn(line, done.stdout)
            shutil.copy(os.path.join(CASES, "background_crossing.txt"), os.path.join(folder, "background.txt"))
            done = measure_command("crossing", folder, "--vdd", "1.8")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("glitch_ns = 1.86072\n", done.stdout)
            shutil.copy(os.path.join(CASES, "background_garbled.txt"), os.path.join(folder, "background.txt"))
            done = measure_command("background", folder, "--vdd", "1.8")
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("glitch_ns", done.stdout)


# powerdown_recal_low and powerdown_recal_high: a 5 uA surge that fades over
# the first microsecond, then 40 + 18 nA with recal low and 60 + 20 nA with
# recal high
class PowerdownRecal(unittest.TestCase):
    def tables(self):
        return {name: case(f"powerdown_{name}.txt") for name in ("recal_low", "recal_high")}

    def test_known_answer_in_both_orders(self):
        figures = measure.powerdown(self.tables(), 1.8)
        self.assertAlmostEqual(figures["current_recal_low_ua"], 0.058, delta=1e-4)
        self.assertAlmostEqual(figures["current_recal_high_ua"], 0.080, delta=1e-4)
        self.assertAlmostEqual(figures["current_ua"], 0.080, delta=1e-4)
        tables = self.tables()
        for name in ("i(vsupply)", "i(vpad)"):
            tables["recal_low"][name], tables["recal_high"][name] = tables["recal_high"][name], tables["recal_low"][name]
        figures = measure.powerdown(tables, 1.8)
        self.assertAlmostEqual(figures["current_recal_low_ua"], 0.080, delta=1e-4)
        self.assertAlmostEqual(figures["current_ua"], 0.080, delta=1e-4)

    def test_recal_on_the_wrong_side_fails(self):
        tables = self.tables()
        tables["recal_high"]["v(recal)"][-1] = 0.0
        with self.assertRaises(measure.MeasureError):
            measure.powerdown(tables, 1.8)
        tables = self.tables()
        del tables["recal_high"]
        with self.assertRaises(measure.MeasureError):
            measure.powerdown(tables, 1.8)

    def test_short_record_fails(self):
        tables = self.tables()
        tables["recal_low"] = trimmed(tables["recal_low"], 0.8e-6)
        with self.assertRaises(measure.MeasureError):
            measure.powerdown(tables, 1.8)

    def test_command_needs_both_records(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "powerdown_recal_low.txt"), folder)
            self.assertNotEqual(measure_command("powerdown", folder, "--vdd", "1.8").returncode, 0)
            shutil.copy(os.path.join(CASES, "powerdown_garbled.txt"), os.path.join(folder, "powerdown_recal_high.txt"))
            self.assertNotEqual(measure_command("powerdown", folder, "--vdd", "1.8").returncode, 0)
            shutil.copy(os.path.join(CASES, "powerdown_recal_high.txt"), folder)
            done = measure_command("powerdown", folder, "--vdd", "1.8")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("current_ua = 0.08\n", done.stdout)
            self.assertIn("current_recal_low_ua = 0.058\n", done.stdout)


class Files(unittest.TestCase):
    def test_garbled_files_fail(self):
        for name in ("garbled_number.txt", "short_row.txt", "no_header.txt", "settings_garbled.txt",
                     "background_garbled.txt", "powerdown_garbled.txt"):
            with self.subTest(name=name):
                with self.assertRaises(measure.MeasureError):
                    measure.read_table(os.path.join(CASES, name))

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, "absent.txt"))

    def test_command_exits_non_zero_without_a_record(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "powerdown",
                                   "--folder", folder], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("current_ua", done.stdout)

    def test_command_reads_both_stress_records(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "overshoot.txt", stress_table([("low", 2.0), ("high", 2.5)]))
            command = [sys.executable, os.path.join(ROOT, "benches", "measure.py"), "overshoot", "--folder", folder,
                       "--array", TWO_STACKS]
            done = subprocess.run(command, capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            under = stress_table([("low", -0.4), ("high", 0.0)])
            under["v(vdd)"] = [1.98, 1.98, 1.98]
            write_table(folder, "undershoot.txt", under)
            done = subprocess.run(command, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("stress_v = 1.7\n", done.stdout)
            self.assertIn("undershoot_stress_v = 2.38\n", done.stdout)
            del under["v(xnetwork.xarray.xhigh_drain)"], under["v(xnetwork.xarray.xhigh_middle)"], under["high_gate"]
            write_table(folder, "undershoot.txt", under)
            done = subprocess.run(command, capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("xnetwork.xarray.xhigh", done.stderr)

    def test_command_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, resistance in (("50", 50.0), ("35", 35.0)):
                table = sweep(resistance, 1e-3)
                write_table(folder, f"linearity_{name}_low.txt", points(table, 38, 42))
                write_table(folder, f"linearity_{name}_high.txt", points(table, 178, 182))
            command = [sys.executable, os.path.join(ROOT, "benches", "measure.py"), "linearity", "--folder", folder]
            done = subprocess.run(command, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertRegex(done.stdout, r"r_change_pct = [0-9.]+")
            os.remove(os.path.join(folder, "linearity_35_high.txt"))
            done = subprocess.run(command, capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
