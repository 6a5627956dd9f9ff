import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import heads  # noqa: E402
import segments  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "layout", "becat_array.tcl")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "becat_array.spice")


def tcl(expression):
    """Evaluates an expression after the layout script's procedures, through tclsh."""
    program = f"set becat_procedures_only 1\nsource {{{SCRIPT}}}\nputs [{expression}]\n"
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", dir=tempfile.gettempdir()) as handle:
        handle.write(program)
        handle.flush()
        return subprocess.run(["tclsh", handle.name], capture_output=True, text=True, timeout=60)


class WiringResistance(unittest.TestCase):
    def test_known_bus(self):
        # metal4 100 um by 10 um: 10 squares of 0.046 ohm; 4 via3 cuts of 3.41 ohm in parallel
        run = tcl("wiring_resistance {{metal4 100 10}} {{via3 4}}")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertAlmostEqual(float(run.stdout), 0.46 + 3.41 / 4, delta=0.005)

    def test_segments_add_and_cuts_divide(self):
        # metal5 50 by 25 (0.055 ohm) then 2 mcon cuts (4.65 ohm)
        run = tcl("wiring_resistance {{metal5 50 25}} {{mcon 2}}")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertAlmostEqual(float(run.stdout), 0.055 + 4.65, delta=0.01)

    def test_missing_input_fails(self):
        for expression in ("wiring_resistance {} {}", "wiring_resistance {{metal4 100}} {}",
                           "wiring_resistance {{metal9 10 1}} {}", "wiring_resistance {} {{via3 0}}",
                           "wiring_resistance {{metal4 -1 2}} {}"):
            with self.subTest(expression=expression):
                self.assertNotEqual(tcl(expression).returncode, 0)

    def test_fed_at_middle(self):
        # metal4 80 um by 10 um fed at its middle: a quarter on each side of the port, halves in parallel
        run = tcl("wiring_resistance [list [fed_at_middle metal4 80 10]] {}")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertAlmostEqual(float(run.stdout), 0.046 * 10 / 10, delta=0.0005)

    def test_fed_at_end(self):
        # metal4 80 um by 10 um fed at one end: half its length to the load's middle
        run = tcl("wiring_resistance [list [fed_at_end metal4 80 10]] {}")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertAlmostEqual(float(run.stdout), 0.046 * 40 / 10, delta=0.0005)

    def test_element_share_equal(self):
        # four equal elements of 2 ohm own wiring act as 2/4 ohm in series with all of them
        run = tcl("element_share {{1 2} {1 2} {1 2} {1 2}}")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertAlmostEqual(float(run.stdout), 0.5, delta=1e-9)

    def test_element_share_weighs_by_conductance(self):
        # g 3 with 1 ohm and g 1 with 5 ohm: (9 * 1 + 1 * 5) / 16, in either order
        for expression in ("element_share {{3 1} {1 5}}", "element_share {{1 5} {3 1}}"):
            with self.subTest(expression=expression):
                run = tcl(expression)
                self.assertEqual(run.returncode, 0, run.stderr)
                self.assertAlmostEqual(float(run.stdout), 14 / 16, delta=1e-9)

    def test_element_share_garbled_fails(self):
        for expression in ("element_share {}", "element_share {{1}}", "element_share {{0 1}}",
                           "element_share {{1 -1}}", "element_share {{a 1}}"):
            with self.subTest(expression=expression):
                self.assertNotEqual(tcl(expression).returncode, 0)

    def test_cut_count(self):
        # via4: 0.8 um cuts at 0.8 um spacing inside a 0.19 um border
        run = tcl("cut_count via4 3.6 3.6")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(int(run.stdout), 4)


class SegmentLengths(unittest.TestCase):
    def test_known_set(self):
        found = segments.groups(segments.strings(os.path.join(CASES, "layout_segments.spice")))
        self.assertEqual(sorted(found["base"]), [58.46] * 5)
        self.assertEqual(sorted(found["bank"]), [55.274] * 3)
        self.assertEqual(found["replica_legs"], [133.483] * 2)
        self.assertEqual(segments.problems(os.path.join(CASES, "layout_segments.spice")), [])

    def test_unequal_lengths_found(self):
        messages = segments.problems(os.path.join(CASES, "layout_segments_unequal.spice"))
        self.assertTrue(any(message.startswith("bank") for message in messages), messages)
        self.assertTrue(any(message.startswith("replica_legs") for message in messages), messages)
        self.assertTrue(any("under 50" in message for message in messages), messages)

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            segments.strings(os.path.join(CASES, "layout_segments_garbled.spice"))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            segments.strings(os.path.join(CASES, "no_such_netlist.spice"))

    def test_extracted_array(self):
        # fails while build/extracted/becat_array.spice is missing: run signoff extract first
        self.assertTrue(os.path.exists(EXTRACTED), f"{EXTRACTED} is missing")
        self.assertEqual(segments.problems(EXTRACTED), [])
        entries = segments.strings(EXTRACTED)
        self.assertEqual(len(entries), 31 + 16 + 1 + 17 + 6 + 4 + 10)


def stripe_layout(cuts_low, cuts_high, marker=True):
    """One 2 um poly stripe, its body marked, with the given cuts in its lower and upper head."""
    layout = heads.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stripe")
    poly = layout.layer(*heads.POLY)
    cell.shapes(poly).insert(heads.db.DBox(0, 0, 2, 60))
    if marker:
        cell.shapes(layout.layer(*heads.RESISTOR)).insert(heads.db.DBox(0, 0.6, 2, 59.4))
    licon = layout.layer(*heads.LICON)
    for count, y in ((cuts_low, 0.2), (cuts_high, 59.6)):
        for index in range(count):
            x = 0.1 + 0.34 * index
            cell.shapes(licon).insert(heads.db.DBox(x, y, x + 0.17, y + 0.17))
    return layout, cell


class HeadCuts(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(heads.head_cuts(*stripe_layout(5, 5)), [5, 5])

    def test_unequal_heads_in_both_orders(self):
        self.assertEqual(heads.head_cuts(*stripe_layout(4, 5)), [4, 5])
        self.assertEqual(heads.head_cuts(*stripe_layout(5, 4)), [4, 5])

    def test_no_resistor_fails(self):
        with self.assertRaises(ValueError):
            heads.head_cuts(*stripe_layout(5, 5, marker=False))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            heads.read_head_cuts(os.path.join(CASES, "no_such_layout.gds"))


if __name__ == "__main__":
    unittest.main()
