import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import merge_parallel_devices as merge  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 6 and words[5] == "sky130_fd_pr__nfet_01v8":
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


class Merge(unittest.TestCase):
    def test_parallel_fingers_become_one_device(self):
        text, (before, after) = merge.merge(read("merge_fingers.spice"))
        self.assertEqual((before, after), (4, 2))
        found = devices(text)
        nodes, parameters = found["X0"]
        self.assertEqual(nodes, ["middle", "gate", "vss", "vss"])
        self.assertEqual((parameters["mult"], parameters["m"]), ("3", "3"))
        # X2 is drawn with drain and source the other way: its as counts as ad
        self.assertAlmostEqual(float(parameters["ad"]), (0.35 + 0.35 + 0.35) / 3)
        self.assertAlmostEqual(float(parameters["as"]), (0.35 + 0.65 + 0.95) / 3)
        self.assertAlmostEqual(float(parameters["ps"]), (2.35 + 3.65 + 4.95) / 3)
        self.assertEqual(found["X3"][1]["m"], "1")

    def test_other_lines_pass_unchanged(self):
        text, _ = merge.merge(read("merge_fingers.spice"))
        self.assertIn("X4 pad middle sky130_fd_pr__res_generic_po w=2 l=50", text)
        self.assertIn("C0 middle vss 1.5f", text)
        self.assertEqual(text.count(".ends pair"), 1)

    def test_garbled_parameter_fails(self):
        with self.assertRaises(merge.MergeError):
            merge.merge(read("merge_fingers_garbled.spice"))

    def test_device_already_multiplied_fails(self):
        with self.assertRaises(merge.MergeError):
            merge.merge(read("merge_fingers_multiplied.spice"))

    def test_netlist_without_mosfets_fails(self):
        with self.assertRaises(merge.MergeError):
            merge.merge(".subckt empty a b\nR1 a b 1k\n.ends\n")

    def test_unterminated_subcircuit_fails(self):
        with self.assertRaises(merge.MergeError):
            merge.merge(read("merge_fingers.spice").replace(".ends pair", ""))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code = merge.main([os.path.join(folder, "absent.spice"), os.path.join(folder, "out.spice")])
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
