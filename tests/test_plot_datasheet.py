import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class CodeTrace(unittest.TestCase):

    def test_known_answer(self):
        times, codes = plot_datasheet.read_code_trace(os.path.join(CASES, "datasheet_trace.txt"))
        self.assertEqual(codes, [0, 0, 0, 32, 48, 40])
        # pd falls in the row at 160 ns, so times count from there
        self.assertAlmostEqual(times[0], -0.16, delta=1e-9)
        self.assertAlmostEqual(times[3], 0.34, delta=1e-9)

    def test_garbled(self):
        with self.assertRaises(PlotError):
            plot_datasheet.read_code_trace(os.path.join(CASES, "datasheet_trace_garbled.txt"))

    def test_missing(self):
        with self.assertRaises(PlotError):
            plot_datasheet.read_code_trace(os.path.join(CASES, "no_such_trace.txt"))


class Pairs(unittest.TestCase):

    def test_known_answer(self):
        pairs = plot_datasheet.read_pairs(os.path.join(CASES, "datasheet_settings.csv"), "setting")
        self.assertEqual(sorted(pairs), [0.0, 15.0, 30.0])
        self.assertEqual(pairs[15.0], (50.0, 50.2))

    def test_garbled(self):
        with self.assertRaises(PlotError):
            plot_datasheet.read_pairs(os.path.join(CASES, "datasheet_settings_garbled.csv"), "setting")

    def test_missing(self):
        with self.assertRaises(PlotError):
            plot_datasheet.read_pairs(os.path.join(CASES, "no_such.csv"), "setting")


class Settings(unittest.TestCase):

    def read(self, name):
        return plot_datasheet.read_settings(os.path.join(CASES, name))

    def test_known_answer(self):
        table = self.read("datasheet_settings.csv")
        self.assertEqual(sorted(table), [0, 15, 30])
        self.assertEqual(table[0], (10, 10, 65.1, 64.9))
        self.assertEqual(table[30], (0, 1, 35.05, 35.0))

    def test_garbled(self):
        with self.assertRaises(PlotError):
            self.read("datasheet_settings_garbled.csv")

    def test_no_code_column(self):
        with self.assertRaises(PlotError):
            self.read("datasheet_settings_no_code.csv")

    def test_code_out_of_range(self):
        with self.assertRaises(PlotError):
            self.read("datasheet_settings_code_out_of_range.csv")

    def test_missing(self):
        with self.assertRaises(PlotError):
            self.read("no_such.csv")


class SettingsTable(unittest.TestCase):

    def tables(self):
        table = plot_datasheet.read_settings(os.path.join(CASES, "datasheet_settings.csv"))
        return {corner: dict(table) for corner in plot_datasheet.CORNERS}

    def rows(self, tables):
        text = plot_datasheet.settings_table(tables)
        return {int(line.split(",")[0]): [cell.strip() for cell in line.split(",")]
                for line in text.splitlines() if line.startswith("   ") and line.strip()[0].isdigit()}

    def test_known_answer(self):
        rows = self.rows(self.tables())
        self.assertEqual(sorted(rows), [0, 15, 30])
        # setting, then code(n), model and transistors at each corner, then the largest difference
        self.assertEqual(len(rows[0]), 2 + 3 * len(plot_datasheet.CORNERS))
        self.assertEqual(rows[0][1:4], ["10", "65.10", "64.90"])
        self.assertEqual(rows[15][1:4], ["5", "50.00", "50.20"])
        # the model's code differs from the transistors': both are given
        self.assertEqual(rows[30][1:4], ["0 / 1", "35.05", "35.00"])
        self.assertEqual(rows[0][-1], "0.20")

    def test_largest_difference_in_both_orders(self):
        for first, last in ((65.9, 65.4), (65.4, 65.9)):
            tables = self.tables()
            tables["tt"][0] = (10, 10, first, 65.0)
            tables["ff_hot"][0] = (10, 10, last, 65.0)
            self.assertEqual(self.rows(tables)[0][-1], "0.90")

    def test_missing_corner_fails(self):
        tables = self.tables()
        del tables["ss_hot"]
        with self.assertRaises(PlotError):
            plot_datasheet.settings_table(tables)

    def test_unequal_settings_fail(self):
        tables = self.tables()
        del tables["ff_cold"][15]
        with self.assertRaises(PlotError):
            plot_datasheet.settings_table(tables)


def silicon_folder(folder, log, errors, name="model_silicon.csv"):
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write(log)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("setting,code,silicon_ohm,error_pct\n")
        for setting, error in errors.items():
            handle.write(f"{setting},27,{(65 - setting) * (1 + error / 100):.6f},{error}\n")
    return folder


class Silicon(unittest.TestCase):
    LOG = ("error_ohm = 0.01\ntransistor_code = 55\nsilicon_code = 62\nsilicon_worst_error_pct = 8.1\n"
           "silicon_pessimistic_code = 63\n")

    def test_known_answer(self):
        errors = {setting: 0.1 * setting for setting in range(31)}
        with tempfile.TemporaryDirectory() as folder:
            code, transistor_code, read = plot_datasheet.read_silicon(silicon_folder(folder, self.LOG, errors))
        self.assertEqual((code, transistor_code), (62, 55))
        self.assertAlmostEqual(read[30], 3.0, delta=1e-9)
        self.assertAlmostEqual(read[0], 0.0, delta=1e-9)

    def test_pessimistic_view(self):
        # its own file and code, not the drawn view's
        drawn = {setting: 0.1 * setting for setting in range(31)}
        pessimistic = {setting: -0.2 * setting for setting in range(31)}
        with tempfile.TemporaryDirectory() as folder:
            silicon_folder(folder, self.LOG, drawn)
            silicon_folder(folder, self.LOG, pessimistic, "model_silicon_pessimistic.csv")
            code, transistor_code, read = plot_datasheet.read_silicon(folder, "pessimistic")
            self.assertEqual(plot_datasheet.read_silicon(folder, "drawn")[0], 62)
        self.assertEqual((code, transistor_code), (63, 55))
        self.assertAlmostEqual(read[30], -6.0, delta=1e-9)

    def test_pessimistic_file_missing(self):
        errors = {setting: 0.0 for setting in range(31)}
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(PlotError):
            plot_datasheet.read_silicon(silicon_folder(folder, self.LOG, errors), "pessimistic")

    def test_pessimistic_code_missing(self):
        errors = {setting: 0.0 for setting in range(31)}
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(PlotError):
            plot_datasheet.read_silicon(silicon_folder(folder, "transistor_code = 55\nsilicon_code = 62\n", errors,
                                                       "model_silicon_pessimistic.csv"), "pessimistic")

    def test_unknown_view_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(PlotError):
            plot_datasheet.read_silicon(folder, "schematic")

    def test_missing_setting(self):
        errors = {setting: 0.0 for setting in range(30)}
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(PlotError):
            plot_datasheet.read_silicon(silicon_folder(folder, self.LOG, errors))

    def test_garbled_code(self):
        errors = {setting: 0.0 for setting in range(31)}
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(PlotError):
            plot_datasheet.read_silicon(silicon_folder(folder, "transistor_code = 55\nsilicon_code = sixty\n", errors))

    def test_missing_files(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(PlotError):
            plot_datasheet.read_silicon(folder)


class SiliconTable(unittest.TestCase):

    def estimates(self):
        drawn = {setting: 0.0 for setting in range(31)}
        drawn[0], drawn[15], drawn[30] = 1.25, -0.5, 2.0
        pessimistic = dict(drawn)
        pessimistic[4] = -3.5
        return {corner: {"drawn": (31, 29, dict(drawn)), "pessimistic": (33, 29, dict(pessimistic))}
                for corner in plot_datasheet.CORNERS}

    def rows(self, estimates):
        text = plot_datasheet.silicon_table(estimates)
        return {line.split(",")[0].strip(): [cell.strip() for cell in line.split(",")]
                for line in text.splitlines() if line.startswith("   ") and not line.strip().startswith(":")}

    def test_known_answer(self):
        rows = self.rows(self.estimates())
        self.assertEqual(sorted(rows), sorted(plot_datasheet.CORNERS))
        # corner, extracted code, then drawn: code, 65, 50, 35 ohm, worst; then 0.29/W: code, worst
        self.assertEqual(rows["tt"], ["tt", "29", "31", "+1.25", "-0.50", "+2.00", "30", "+2.00", "33", "4", "-3.50"])

    def test_worst_in_both_orders(self):
        for first, last in ((4, 20), (20, 4)):
            estimates = self.estimates()
            errors = estimates["ss_hot"]["pessimistic"][2]
            errors[first], errors[last] = -4.5, 4.0
            row = self.rows(estimates)["ss_hot"]
            self.assertEqual(row[-2:], [str(first), "-4.50"])

    def test_missing_view_fails(self):
        estimates = self.estimates()
        del estimates["ff_cold"]["pessimistic"]
        with self.assertRaises(PlotError):
            plot_datasheet.silicon_table(estimates)

    def test_missing_corner_fails(self):
        estimates = self.estimates()
        del estimates["tt"]
        with self.assertRaises(PlotError):
            plot_datasheet.silicon_table(estimates)

    def test_views_apart_on_the_extracted_code_fail(self):
        estimates = self.estimates()
        code, _, errors = estimates["tt"]["pessimistic"]
        estimates["tt"]["pessimistic"] = (code, 30, errors)
        with self.assertRaises(PlotError):
            plot_datasheet.silicon_table(estimates)


if __name__ == "__main__":
    unittest.main()
