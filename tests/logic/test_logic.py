import importlib.util
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")

# loaded by path: this test package is itself named logic
_spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)


def case(name):
    return logic_bench.read_log(os.path.join(CASES, name))


class LogicBenchLog(unittest.TestCase):
    def test_known_log(self):
        self.assertEqual(logic_bench.logic_failures(case("logic_bench.log")), (2, 33, 9494))

    def test_background_fault_log(self):
        # the bench with the background period counted to 1023
        # (tests/faults/background_period_1023.patch): every failure is in
        # the case that times start to start
        text = case("logic_bench_period.log")
        self.assertEqual(logic_bench.logic_failures(text), (92, 95, 38761))
        failing = {line.split(" in ", 1)[1].split(":", 1)[0] for line in text.splitlines()
                   if line.startswith("failure at ")}
        self.assertEqual(failing, {"background period and tracking, recal held high"})

    def test_garbled_log_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.logic_failures(case("logic_bench_garbled.log"))

    def test_stopped_bench_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.logic_failures(case("logic_bench_stopped.log"))

    def test_missing_log_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_log(os.path.join(CASES, "no_such_log.log"))

    def test_empty_log_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.logic_failures("")

    def test_failure_count_must_match_its_lines(self):
        text = case("logic_bench.log").replace("9494 checks, 2 failures", "9494 checks, 1 failures")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.logic_failures(text)

    def test_two_summaries_fail(self):
        text = case("logic_bench.log")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.logic_failures(text + "logic bench: 33 cases, 9494 checks, 2 failures\n")


class ResetTestLog(unittest.TestCase):
    def test_known_log(self):
        self.assertEqual(logic_bench.reset_unknowns(case("reset_netlist.log"), "netlist"), 3)

    def test_garbled_log_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.reset_unknowns(case("reset_netlist_garbled.log"), "netlist")

    def test_other_view_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.reset_unknowns(case("reset_netlist.log"), "rtl")

    def test_missing_summary_fails(self):
        text = "\n".join(line for line in case("reset_netlist.log").splitlines()
                         if "checks" not in line)
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.reset_unknowns(text, "netlist")

    def test_summary_must_match_findings(self):
        text = case("reset_netlist.log").replace("3 unknown output bits in", "0 unknown output bits in")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.reset_unknowns(text, "netlist")


class Run(unittest.TestCase):
    def test_failing_command_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.run([sys.executable, "-c", "import sys; sys.exit(3)"],
                                os.path.join(folder, "run.log"))

    def test_passing_command(self):
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "run.log")
            logic_bench.run([sys.executable, "-c", "print('logic bench: 1 cases, 1 checks, 0 failures')"], log)
            self.assertEqual(logic_bench.logic_failures(logic_bench.read_log(log)), (0, 1, 1))


if __name__ == "__main__":
    unittest.main()
