import os
import sys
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


if __name__ == "__main__":
    unittest.main()
