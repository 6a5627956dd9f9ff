import os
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


class Files(unittest.TestCase):
    def test_garbled_files_fail(self):
        for name in ("garbled_number.txt", "short_row.txt", "no_header.txt"):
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
