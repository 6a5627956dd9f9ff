import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import magic_extraction  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
GDS = os.path.join(ROOT, "build", "layout", "becat_comparator.gds")

INPUTS = ("plus_gate", "minus")
# each plus-side net and its minus-side image
MIRROR = {"plus_gate": "minus", "drain_plus": "drain_minus", "latch_plus": "latch_minus",
          "fired_plus": "fired_minus", "set_low": "reset_low", "decision": "not_decision"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})


def fingers(devices):
    """The input pair's fingers, by gate net."""
    found = {net: [d for d in devices if "fet" in d.model and d.gate == net] for net in INPUTS}
    for net, group in found.items():
        if not group:
            raise ValueError(f"no input fingers on {net}")
    return found


def finger_pitch(devices):
    xs = sorted(d.centre[0] for group in fingers(devices).values() for d in group)
    steps = [b - a for a, b in zip(xs, xs[1:]) if b - a > 1e-6]
    if not steps:
        raise ValueError("input fingers share one position")
    return min(steps)


def centroid(group):
    return (sum(d.centre[0] for d in group) / len(group), sum(d.centre[1] for d in group) / len(group))


def axis(devices):
    """The pair's centroid in x, the axis that the latch pairs mirror about."""
    return centroid([d for group in fingers(devices).values() for d in group])[0]


def centroid_problems(devices):
    found = fingers(devices)
    pitch = finger_pitch(devices)
    (x1, y1), (x2, y2) = (centroid(found[net]) for net in INPUTS)
    if abs(x1 - x2) > pitch + 1e-6 or abs(y1 - y2) > pitch + 1e-6:
        return [f"input centroids {x1 - x2:.3f} um apart in x and {y1 - y2:.3f} um in y, "
                f"more than one finger pitch of {pitch:.3f} um"]
    return []


def shorted(device):
    return len(set(device.nets)) == 1


def dummy_problems(devices):
    found = fingers(devices)
    pitch = finger_pitch(devices)
    pair = [d for group in found.values() for d in group]
    row = sum(d.centre[1] for d in pair) / len(pair)
    left = min(d.centre[0] for d in pair)
    right = max(d.centre[0] for d in pair)
    dummies = [d.centre[0] for d in devices if "fet" in d.model and shorted(d)
               and abs(d.centre[1] - row) < min(d.width for d in pair) / 2]
    messages = []
    if not any(left - 1.5 * pitch <= x < left for x in dummies):
        messages.append("no dummy at the left end of the input pair")
    if not any(right < x <= right + 1.5 * pitch for x in dummies):
        messages.append("no dummy at the right end of the input pair")
    return messages


def image(net):
    """A net's mirror image; an unlabelled net matches any other unlabelled net."""
    return "#" if "#" in net else MIRROR.get(net, net)


def mirror_problems(devices, tolerance=0.01):
    middle = axis(devices)
    pair = {id(d) for group in fingers(devices).values() for d in group}
    sided = [d for d in devices if "fet" in d.model and id(d) not in pair and not shorted(d)
             and any(net in MIRROR for net in d.nets)]
    messages = []
    for device in sided:
        x, y = device.centre
        wanted = (image(device.gate), sorted(image(net) for net in device.ends()))
        if not any(other.model == device.model and abs(other.length - device.length) < 1e-6
                   and abs(other.width - device.width) < 1e-6
                   and abs(other.centre[0] - (2 * middle - x)) < tolerance and abs(other.centre[1] - y) < tolerance
                   and (image(image(other.gate)), sorted(image(image(net)) for net in other.ends())) == wanted
                   for other in sided):
            messages.append(f"{device.model} with gate {device.gate} at ({x:.3f}, {y:.3f}) um "
                            f"has no mirror image about x = {middle:.3f} um")
    return messages


def problems(devices):
    return centroid_problems(devices) + dummy_problems(devices) + mirror_problems(devices)


def case(name):
    return magic_extraction.read(os.path.join(CASES, name)).devices


class Reader(unittest.TestCase):
    def test_known_device(self):
        devices = case("comparator_geometry.ext")
        self.assertEqual(len(devices), 17)
        tail = [d for d in devices if d.gate == "compare"][0]
        # l = 100 and w = 400 units of 0.005 um, lower left at (-100, 420)
        self.assertAlmostEqual(tail.length, 0.5)
        self.assertAlmostEqual(tail.width, 2.0)
        self.assertAlmostEqual(tail.centre[0], -0.25)
        self.assertAlmostEqual(tail.centre[1], 3.1)
        self.assertEqual(list(tail.ends()), ["tail", "vss"])
        self.assertEqual(tail.substrate, "vss")

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            case("comparator_garbled.ext")

    def test_no_devices_fails(self):
        with self.assertRaises(ValueError):
            case("no_header.txt")

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            case("comparator_no_such_file.ext")
        with tempfile.TemporaryDirectory(prefix="comparator_") as folder:
            with self.assertRaises(OSError):
                magic_extraction.extract(os.path.join(folder, "none.gds"), "becat_comparator", folder)


class Geometry(unittest.TestCase):
    def test_known_centroids(self):
        devices = case("comparator_geometry.ext")
        found = fingers(devices)
        self.assertEqual([len(found[net]) for net in INPUTS], [4, 4])
        self.assertAlmostEqual(finger_pitch(devices), 1.5)
        for net in INPUTS:
            self.assertAlmostEqual(centroid(found[net])[0], -0.25)
        self.assertAlmostEqual(axis(devices), -0.25)
        self.assertEqual(problems(devices), [])

    def test_either_order(self):
        devices = case("comparator_geometry.ext")
        self.assertEqual(problems(list(reversed(devices))), [])
        for name in ("comparator_one_dummy.ext", "comparator_latch_shifted.ext"):
            devices = case(name)
            self.assertEqual(sorted(problems(list(reversed(devices)))), sorted(problems(devices)))

    def test_side_by_side_pair_fails(self):
        messages = centroid_problems(case("comparator_side_by_side.ext"))
        self.assertEqual(len(messages), 1)
        # AAAABBBB at 1.5 um: the centroids are four fingers, 6 um, apart
        self.assertIn("-6.000 um apart in x", messages[0])

    def test_missing_dummy_fails(self):
        self.assertEqual(dummy_problems(case("comparator_one_dummy.ext")),
                         ["no dummy at the right end of the input pair"])

    def test_far_dummy_fails(self):
        self.assertEqual(dummy_problems(case("comparator_far_dummy.ext")),
                         ["no dummy at the left end of the input pair", "no dummy at the right end of the input pair"])

    def test_shifted_latch_fails(self):
        messages = mirror_problems(case("comparator_latch_shifted.ext"))
        self.assertEqual(len(messages), 2, messages)
        self.assertTrue(all("no mirror image" in message for message in messages))

    def test_no_input_fails(self):
        devices = [d for d in case("comparator_geometry.ext") if d.gate != "minus"]
        with self.assertRaises(ValueError):
            problems(devices)


class Drawn(unittest.TestCase):
    def test_drawn_comparator(self):
        # fails while build/layout/becat_comparator.gds is missing: make layout-comparator first
        self.assertTrue(os.path.isfile(GDS), f"{GDS} is missing")
        with tempfile.TemporaryDirectory(prefix="comparator_") as folder:
            devices = magic_extraction.read(magic_extraction.extract(GDS, "becat_comparator", folder)).devices
        found = fingers(devices)
        self.assertEqual([len(found[net]) for net in INPUTS], [8, 8])
        messages = problems(devices)
        for message in messages:
            print(f"comparator geometry: {message}")
        self.assertEqual(messages, [])
        self.assertEqual(sum(1 for d in devices if "fet" in d.model and shorted(d)), 2)


if __name__ == "__main__":
    unittest.main()
