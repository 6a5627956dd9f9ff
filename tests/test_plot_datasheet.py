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


def silicon_folder(folder, log, errors):
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write(log)
    with open(os.path.join(folder, "model_silicon.csv"), "w") as handle:
        handle.write("setting,silicon_ohm,error_pct\n")
        for setting, error in errors.items():
            handle.write(f"{setting},{(65 - setting) * (1 + error / 100):.6f},{error}\n")
    return folder


class Silicon(unittest.TestCase):
    LOG = "error_ohm = 0.01\ntransistor_code = 55\nsilicon_code = 62\nsilicon_worst_error_pct = 8.1\n"

    def test_known_answer(self):
        errors = {setting: 0.1 * setting for setting in range(31)}
        with tempfile.TemporaryDirectory() as folder:
            code, transistor_code, read = plot_datasheet.read_silicon(silicon_folder(folder, self.LOG, errors))
        self.assertEqual((code, transistor_code), (62, 55))
        self.assertAlmostEqual(read[30], 3.0, delta=1e-9)
        self.assertAlmostEqual(read[0], 0.0, delta=1e-9)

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


if __name__ == "__main__":
    unittest.main()
