import os
import statistics
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import magic_extraction  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
GDS = os.path.join(ROOT, "build", "layout", "becat_reference.gds")
RESISTOR = "res_high_po"


def segments(extraction):
    """Every resistor segment of the row: (centre x, centre y, end nets), left to right."""
    found = []
    for device in extraction.of_model(RESISTOR):
        body = device.terminals[0]
        if body not in extraction.nodes or "l" not in device.parameters:
            raise ValueError(f"resistor at ({device.x}, {device.y}) has no body node or length")
        area, length = extraction.nodes[body][3], device.parameters["l"]
        if area <= 0 or length <= 0:
            raise ValueError(f"resistor at ({device.x}, {device.y}) has no body area or length")
        width = area / length
        found.append((device.x + width / 2, device.y + length / 2, device.ends()))
    if len(found) < 4:
        raise ValueError(f"{len(found)} resistor segments, a row needs at least 4")
    return sorted(found)


def halves(extraction, tap="tap"):
    """Centres of the upper segments (tap to the pfet's net) and the lower ones (tap to the nfet's)."""
    groups = {}
    for x, y, ends in segments(extraction):
        if tap in ends and ends[0] != ends[1]:
            other = ends[1] if ends[0] == tap else ends[0]
            groups.setdefault(other, []).append((x, y))
    sides = {}
    for net in groups:
        for device in extraction.devices:
            if device.kind == "msubckt" and net in device.ends():
                side = "upper" if "pfet" in device.model else "lower"
                if sides.get(net, side) != side:
                    raise ValueError(f"net {net} reaches both a pfet and an nfet")
                sides[net] = side
    upper = [net for net in groups if sides.get(net) == "upper"]
    lower = [net for net in groups if sides.get(net) == "lower"]
    if len(upper) != 1 or len(lower) != 1 or len(groups) != 2:
        raise ValueError(f"the segments on {tap} do not form two halves behind a pfet and an nfet: {sorted(groups)}")
    return groups[upper[0]], groups[lower[0]]


def pitch(extraction):
    xs = [x for x, _, _ in segments(extraction)]
    steps = [b - a for a, b in zip(xs, xs[1:])]
    value = statistics.median(steps)
    if value <= 0:
        raise ValueError("segments overlap: no pitch")
    return value


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def problems(extraction, tap="tap"):
    """Why the drawn row breaks the matching rules; empty when it holds."""
    messages = []
    step = pitch(extraction)
    upper, lower = halves(extraction, tap)
    (ux, uy), (lx, ly) = centroid(upper), centroid(lower)
    if abs(ux - lx) > step + 1e-6 or abs(uy - ly) > step + 1e-6:
        messages.append(f"upper and lower centroids {ux - lx:+.3f}, {uy - ly:+.3f} um apart, more than the pitch of {step:.3f} um")
    row = segments(extraction)
    for name, (x, _, ends) in (("left", row[0]), ("right", row[-1])):
        if ends[0] != ends[1]:
            messages.append(f"no dummy at the {name} end of the row: the segment at {x:.3f} um joins {ends[0]} and {ends[1]}")
    if tap not in extraction.ports:
        messages.append(f"no {tap} port")
    else:
        x1, _, x2, _, _ = extraction.ports[tap]
        live = [x for x, _ in upper + lower]
        middle = (min(live) + max(live)) / 2
        if abs((x1 + x2) / 2 - middle) > step / 2 + 1e-6 or x1 > min(live) or x2 < max(live):
            messages.append(f"tap strap from {x1:.3f} to {x2:.3f} um is not centred on the live segments "
                            f"({min(live):.3f} to {max(live):.3f} um)")
    return messages


def case(name):
    return magic_extraction.read(os.path.join(CASES, name))


class Reader(unittest.TestCase):
    def test_known_row(self):
        extraction = case("reference_geometry.ext")
        self.assertAlmostEqual(pitch(extraction), 3.33, delta=1e-6)
        upper, lower = halves(extraction)
        # upper at segments 1, 4, 5 and lower at 2, 3, 6 of the pitch: a third of a pitch apart
        self.assertEqual(len(upper), 3)
        self.assertEqual(len(lower), 3)
        self.assertAlmostEqual(centroid(lower)[0] - centroid(upper)[0], 3.33 / 3, delta=1e-6)
        self.assertAlmostEqual(centroid(upper)[0], 11.565 + 3.33 * 10 / 3, delta=1e-6)
        for value, expected in zip(extraction.ports["tap"][:4], (13.695, 198.07, 32.745, 199.67)):
            self.assertAlmostEqual(value, expected, delta=1e-6)
        self.assertEqual(problems(extraction), [])

    def test_halves_apart(self):
        messages = problems(case("reference_geometry_halves_apart.ext"))
        self.assertTrue(any("centroids" in message for message in messages), messages)

    def test_halves_apart_both_orders(self):
        # the same row with the halves exchanged, lower on the left
        with open(os.path.join(CASES, "reference_geometry_halves_apart.ext")) as handle:
            lines = handle.read().splitlines()
        text = "\n".join(line.replace('"top"', '"swap"').replace('"bottom"', '"top"').replace('"swap"', '"bottom"')
                         if RESISTOR in line else line for line in lines) + "\n"
        with tempfile.TemporaryDirectory(prefix="reference_") as folder:
            path = os.path.join(folder, "swapped.ext")
            with open(path, "w") as handle:
                handle.write(text)
            extraction = magic_extraction.read(path)
        upper, lower = halves(extraction)
        self.assertGreater(centroid(upper)[0], centroid(lower)[0])
        self.assertTrue(any("centroids" in message for message in problems(extraction)))

    def test_no_dummy(self):
        messages = problems(case("reference_geometry_no_dummy.ext"))
        self.assertTrue(any("no dummy at the right end" in message for message in messages), messages)
        self.assertFalse(any("left end" in message for message in messages), messages)

    def test_strap_off_centre(self):
        messages = problems(case("reference_geometry_strap_left.ext"))
        self.assertTrue(any("tap strap" in message for message in messages), messages)

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            case("reference_geometry_garbled.ext")

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            case("reference_geometry_none.ext")
        with tempfile.TemporaryDirectory(prefix="reference_") as folder:
            with self.assertRaises(OSError):
                magic_extraction.extract(os.path.join(folder, "none.gds"), "becat_reference", folder)


class DrawnReference(unittest.TestCase):
    def test_drawn_row(self):
        # fails while build/layout/becat_reference.gds is missing: make layout-reference first
        self.assertTrue(os.path.exists(GDS), f"{GDS} is missing")
        with tempfile.TemporaryDirectory(prefix="reference_") as folder:
            extraction = magic_extraction.read(magic_extraction.extract(GDS, "becat_reference", folder))
        self.assertEqual(len(segments(extraction)), 8)
        self.assertAlmostEqual(pitch(extraction), 3.33, delta=0.01)
        self.assertEqual(problems(extraction), [])


if __name__ == "__main__":
    unittest.main()
