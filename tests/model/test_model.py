import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from fractions import Fraction

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_parameters  # noqa: E402
from model_parameters import ModelError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

# benches/model.py by its path, since this test package is named model too
specification = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
model = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model)
specification = importlib.util.spec_from_file_location("heads", os.path.join(ROOT, "tests", "layout", "heads.py"))
heads = importlib.util.module_from_spec(specification)
specification.loader.exec_module(heads)
ARRAY_LAYOUT = os.path.join(ROOT, "build", "layout", "becat_array.gds")
LEG_COLUMNS = ["v(pad)", "i(vsense_long)", "v(xlong.drain)", "i(vsense_short)", "v(xshort.drain)",
               "v(wire_pad)", "v(wire_zq)", "v(wire_vss)", "v(wire_vss_replica)"]


def case(name):
    return os.path.join(CASES, name)


class LegFit(unittest.TestCase):
    # the case was written from 24.8 ohm/um, g1 1.1 mS and g2 0.5 mS/V a finger

    def test_known_answer(self):
        table = model_parameters.read_table(case("model_leg.txt"), LEG_COLUMNS)
        ohm_per_um, coefficient, g1, g2, residual = model_parameters.fit_leg(table)
        self.assertAlmostEqual(ohm_per_um, 24.8, delta=1e-6)
        self.assertAlmostEqual(coefficient, 0.0, delta=1e-9)
        self.assertAlmostEqual(g1, 1.1e-3, delta=1e-9)
        self.assertAlmostEqual(g2, 5e-4, delta=1e-7)
        self.assertLess(residual, 1e-6)

    def test_wiring(self):
        table = model_parameters.read_table(case("model_leg.txt"), LEG_COLUMNS)
        values = model_parameters.wiring(table)
        self.assertAlmostEqual(values["wiring_pad_ohm"], 0.1, delta=1e-9)
        self.assertAlmostEqual(values["wiring_zq_ohm"], 0.7, delta=1e-9)
        self.assertAlmostEqual(values["wiring_vss_ohm"], 0.06, delta=1e-9)
        self.assertAlmostEqual(values["wiring_vss_replica_ohm"], 0.5, delta=1e-9)

    def test_triode_sign(self):
        voltages = [0.01 * index for index in range(1, 11)]
        g1, g2 = model_parameters.fit_triode(voltages, [2e-3 * v + 1e-3 * v * v for v in voltages])
        self.assertAlmostEqual(g1, 2e-3, delta=1e-12)
        self.assertAlmostEqual(g2, -1e-3, delta=1e-10)

    def test_garbled(self):
        with self.assertRaises(ModelError):
            model_parameters.read_table(case("model_leg_garbled.txt"), LEG_COLUMNS)

    def test_missing_column(self):
        with self.assertRaises(ModelError):
            model_parameters.read_table(case("model_leg_no_column.txt"), LEG_COLUMNS)

    def test_missing_file(self):
        with self.assertRaises(ModelError):
            model_parameters.read_table(case("model_leg_nothing.txt"), LEG_COLUMNS)


def cell_columns(rho, g1, g2, length, fingers, top=1.8, step=0.025):
    """Pad, current and drain of one cell as a run would record them: one segment of rho ohm/um behind f fingers."""
    resistance = rho * length
    pads, currents, drains = [], [], []
    for index in range(int(round(top / step)) + 1):
        pad = index * step
        # (pad - v) / R = f (g1 v - g2 v^2), the root that goes to zero with pad
        a, b, c = fingers * g2 * resistance, -(1 + fingers * g1 * resistance), pad
        drain = (-b - (b * b - 4 * a * c) ** 0.5) / (2 * a) if a else pad / -b
        pads.append(pad)
        currents.append((pad - drain) / resistance)
        drains.append(drain)
    return pads, currents, drains


def element_table(rho, g1, g2, top=1.8, step=0.025, element=model_parameters.ELEMENT,
                  drain="xarray.xleg0_drain"):
    """Leg 0 of the array (or another element) as a run would record it."""
    pads, currents, drains = cell_columns(rho, g1, g2, *element, top, step)
    return {"v(pad)": pads, "i(vsense)": currents, f"v({drain})": drains}


def leg_table(cells):
    """The leg run's cells, {name: (rho, g1, g2, length, fingers)}, as model_leg.sp records them."""
    table = {}
    for name, figures in cells.items():
        pads, currents, drains = cell_columns(*figures)
        table["v(pad)"] = pads
        table[f"i(vsense_{name})"] = currents
        table[f"v(x{name}.drain)"] = drains
    return table


class SwitchViews(unittest.TestCase):
    # the schematic pair at g1 1.1 mS, the drawn pair at 1.4 mS a finger,
    # and the 2.5 um poly at 19.7 ohm/um

    def table(self):
        long, short = model_parameters.LEG_LONG, model_parameters.LEG_SHORT
        return leg_table({"long": (24.8, 1.1e-3, 5e-4) + long, "short": (24.8, 1.1e-3, 5e-4) + short,
                          "long_drawn": (24.8, 1.4e-3, 8e-4) + long, "short_drawn": (24.8, 1.4e-3, 8e-4) + short,
                          "bank": (19.7, 1.1e-3, 5e-4) + model_parameters.BANK_LONG})

    def test_each_view_its_own_switch(self):
        table = self.table()
        _, _, g1, g2, _ = model_parameters.fit_leg(table)
        self.assertAlmostEqual(g1, 1.1e-3, delta=1e-9)
        self.assertAlmostEqual(g2, 5e-4, delta=1e-7)
        ohm_per_um, _, g1, g2, residual = model_parameters.fit_leg(table, "long_drawn", "short_drawn")
        self.assertAlmostEqual(ohm_per_um, 24.8, delta=1e-6)
        self.assertAlmostEqual(g1, 1.4e-3, delta=1e-9)
        self.assertAlmostEqual(g2, 8e-4, delta=1e-7)
        self.assertLess(residual, 1e-6)

    def test_bank_poly(self):
        table = self.table()
        ohm_per_um = model_parameters.fit_poly(table["v(pad)"], table["i(vsense_bank)"], table["v(xbank.drain)"],
                                               model_parameters.BANK_LONG[0])
        self.assertAlmostEqual(ohm_per_um, 19.7, delta=1e-6)

    def test_missing_drawn_cell_fails(self):
        table = self.table()
        del table["v(xshort_drawn.drain)"]
        with self.assertRaises(KeyError):
            model_parameters.fit_leg(table, "long_drawn", "short_drawn")


class ElementFit(unittest.TestCase):
    # written from 24.8 ohm/um, g1 1.1 mS and g2 0.5 mS/V a finger

    def test_known_answer(self):
        ohm_per_um, coefficient, g1, g2, residual = model_parameters.fit_element(element_table(24.8, 1.1e-3, 5e-4))
        self.assertAlmostEqual(ohm_per_um, 24.8, delta=1e-6)
        self.assertAlmostEqual(coefficient, 0.0, delta=1e-9)
        self.assertAlmostEqual(g1, 1.1e-3, delta=1e-9)
        self.assertAlmostEqual(g2, 5e-4, delta=1e-7)
        self.assertLess(residual, 1e-6)

    def test_weaker_switch_reads_weaker(self):
        # half the conductance a finger must read as half, not as the poly
        ohm_per_um, _, g1, _, _ = model_parameters.fit_element(element_table(24.8, 0.55e-3, 2.5e-4))
        self.assertAlmostEqual(ohm_per_um, 24.8, delta=1e-6)
        self.assertAlmostEqual(g1, 0.55e-3, delta=1e-9)

    def test_no_poly_points_fail(self):
        with self.assertRaises(ModelError):
            model_parameters.fit_element(element_table(24.8, 1.1e-3, 5e-4, top=0.15))

    def test_missing_column(self):
        with self.assertRaises(ModelError):
            model_parameters.read_table(case("model_leg.txt"), ["v(pad)", "i(vsense)", "v(xarray.xleg0_drain)"])

    def test_schematic_drain(self):
        leg, _ = model_parameters.DRAINS["schematic"]
        ohm_per_um, _, g1, _, _ = model_parameters.fit_element(element_table(24.8, 1.1e-3, 5e-4, drain=leg), leg)
        self.assertAlmostEqual(ohm_per_um, 24.8, delta=1e-6)
        self.assertAlmostEqual(g1, 1.1e-3, delta=1e-9)


class BankElementFit(unittest.TestCase):
    # bank bit 2: one 51 um unit of 2.5 um poly behind 16 fingers

    def table(self, rho, top=1.8):
        return element_table(rho, 1.1e-3, 5e-4, top=top, element=model_parameters.BANK_ELEMENT,
                             drain="xarray.xbank2_0_drain")

    def test_known_answer(self):
        self.assertAlmostEqual(model_parameters.fit_bank_element(self.table(19.7)), 19.7, delta=1e-6)

    def test_no_poly_points_fail(self):
        with self.assertRaises(ModelError):
            model_parameters.fit_bank_element(self.table(19.7, top=0.15))

    def test_leg_drain_fails(self):
        with self.assertRaises(KeyError):
            model_parameters.fit_bank_element(element_table(19.7, 1.1e-3, 5e-4))


class Heads(unittest.TestCase):

    def test_cuts(self):
        # 0.17 um cuts at 0.17 um in the width less 0.08 um each side:
        # 1.84 um holds 5, 2.34 um 7, 0.84 um 2
        self.assertEqual(model_parameters.head_cuts(2.0), 5)
        self.assertEqual(model_parameters.head_cuts(2.5), 7)
        self.assertEqual(model_parameters.head_cuts(1.0), 2)

    def test_no_room_fails(self):
        with self.assertRaises(ModelError):
            model_parameters.head_cuts(0.3)

    def test_typical(self):
        # five cuts of 152 ohm in parallel at the kit's typical contact, and seven
        self.assertAlmostEqual(model_parameters.head_ohm(145.28, 5), 30.4, delta=1e-9)
        self.assertAlmostEqual(model_parameters.head_ohm(145.28, 7), 152 / 7, delta=1e-9)

    def test_corner_scales(self):
        self.assertAlmostEqual(model_parameters.head_ohm(2 * 145.28, 5), 60.8, delta=1e-9)
        self.assertAlmostEqual(model_parameters.head_ohm(145.28 / 2, 5), 15.2, delta=1e-9)

    def test_garbled_contact_fails(self):
        for contact in (0.0, -145.28, 1e9):
            with self.subTest(contact=contact), self.assertRaises(ModelError):
                model_parameters.head_ohm(contact, 5)

    def test_no_cuts_fail(self):
        with self.assertRaises(ModelError):
            model_parameters.head_ohm(145.28, 0)


def head_cuts_by_width(path):
    """{head width in um: set of cut counts} of the drawn array's resistor heads."""
    layout = heads.db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    bodies = heads.region(layout, cell, heads.RESISTOR).merged()
    poly = heads.region(layout, cell, heads.POLY)
    cuts = heads.region(layout, cell, heads.LICON) & poly
    found = {}
    for head in (poly - bodies).merged().interacting(bodies).each():
        width = round(head.bbox().width() * layout.dbu, 3)
        found.setdefault(width, set()).add(cuts.interacting(heads.db.Region(head)).count())
    return found


class DrawnHeads(unittest.TestCase):

    def test_drawn_array_has_the_model_count(self):
        # the head term takes the squares rule's count at each width; fails
        # while the array is not drawn
        if not os.path.isfile(ARRAY_LAYOUT):
            self.fail(f"no layout {ARRAY_LAYOUT}")
        found = head_cuts_by_width(ARRAY_LAYOUT)
        self.assertTrue(set(found) <= {model_parameters.WIDTH, model_parameters.BANK_WIDTH}, found)
        for width, counts in found.items():
            self.assertEqual(counts, {model_parameters.head_cuts(width)}, width)


class SettingErrors(unittest.TestCase):

    def test_known_answer(self):
        errors = model.setting_errors({0: 66.3, 15: 49.0, 30: 35.0})
        self.assertAlmostEqual(errors[0], 2.0, delta=1e-9)
        self.assertAlmostEqual(errors[15], -2.0, delta=1e-9)
        self.assertAlmostEqual(errors[30], 0.0, delta=1e-9)

    def test_worst_in_both_orders(self):
        self.assertEqual(model.worst_error({0: 1.5, 30: -3.1}), (-3.1, 30))
        self.assertEqual(model.worst_error({0: -3.1, 30: 1.5}), (-3.1, 0))

    def test_nothing_fails(self):
        with self.assertRaises(ModelError):
            model.worst_error({})


class ComparatorTrip(unittest.TestCase):

    def trip(self, name):
        table = model_parameters.read_table(case(name), ["time", "v(decision)"])
        return model_parameters.comparator_trip(table["time"], table["v(decision)"], 1.8)

    def test_known_answer(self):
        # rises between 1.0 and 1.25 mV, falls there again
        self.assertAlmostEqual(self.trip("model_comparator_trip.txt"), 1.125e-3, delta=1e-9)

    def test_hysteresis_is_averaged(self):
        # rises at 1.125 mV, falls at 0.625 mV
        self.assertAlmostEqual(self.trip("model_comparator_hysteresis.txt"), 0.875e-3, delta=1e-9)

    def test_toggling_near_the_trip_is_counted(self):
        # up: 17 low steps above the bottom put its trip at +0.375 mV; down:
        # 15 high steps below the top put it at +0.125 mV; the first high
        # step alone would read -0.125 mV on the way up
        warm = model_parameters.STAIR_WARM
        levels = model_parameters.STAIR_LEVELS
        up = [0] * 15 + [1, 1, 0, 1, 0, 1] + [1] * (levels - 21)
        down = [1] * (levels - 21) + [1, 0, 1, 0, 1, 1] + [0] * 15
        bits = [0] * (warm + 1) + up + down
        period = model_parameters.STAIR_PERIOD
        times = [(cycle + 1) * period - 1.5e-9 for cycle in range(len(bits))]
        trip = model_parameters.comparator_trip(times, [1.8 * bit for bit in bits], 1.8)
        self.assertAlmostEqual(trip, 0.25e-3, delta=1e-9)

    def test_inverted_decision_fails(self):
        with self.assertRaises(ModelError):
            self.trip("model_comparator_inverted.txt")

    def test_short_run_fails(self):
        table = model_parameters.read_table(case("model_comparator_trip.txt"), ["time", "v(decision)"])
        half = len(table["time"]) // 2
        with self.assertRaises(ModelError):
            model_parameters.comparator_trip(table["time"][:half], table["v(decision)"][:half], 1.8)


class RunOutput(unittest.TestCase):

    def read(self, name):
        with open(case(name)) as handle:
            return handle.read()

    def test_known_answer(self):
        code, codes, ohms = model.parse_run(self.read("model_array_log.txt"), "array", "transistor_code")
        self.assertEqual(code, 27)
        self.assertEqual(len(ohms), 31)
        self.assertAlmostEqual(ohms[0], 65.0, delta=1e-9)
        self.assertAlmostEqual(ohms[30], 35.3, delta=1e-9)
        self.assertEqual((codes[0], codes[15], codes[30]), (27, 27, 27))

    def test_codes_known_answer(self):
        # code 5 at N = 29: code(n) runs 11 to 0
        code, codes, _ = model.parse_run(self.read("model_array_log_scaled.txt"), "array", "transistor_code")
        self.assertEqual(code, 5)
        self.assertEqual((codes[0], codes[15], codes[29], codes[30]), (11, 5, 0, 0))
        model.check_scaled(code, codes, 58, "array")

    def test_missing_setting(self):
        with self.assertRaises(ModelError):
            model.parse_run(self.read("model_array_log_short.txt"), "array", "transistor_code")

    def test_garbled(self):
        with self.assertRaises(ModelError):
            model.parse_run(self.read("model_array_log_garbled.txt"), "array", "transistor_code")

    def test_no_code_column(self):
        # the format before code(n): 'setting N ohm R'
        with self.assertRaises(ModelError):
            model.parse_run(self.read("model_array_log_no_code.txt"), "array", "transistor_code")

    def test_code_out_of_range(self):
        text = self.read("model_array_log.txt").replace("setting 30 code 27 ", "setting 30 code 64 ")
        with self.assertRaises(ModelError):
            model.parse_run(text, "array", "transistor_code")

    def test_garbled_code(self):
        text = self.read("model_array_log.txt").replace("setting 3 code 27 ", "setting 3 code 2.5 ")
        with self.assertRaises(ModelError):
            model.parse_run(text, "array", "transistor_code")

    def test_no_code(self):
        with self.assertRaises(ModelError):
            model.parse_run(self.read("model_array_log.txt"), "model", "code")

    def test_sweep_known_answer(self):
        ohms = model.parse_sweep(self.read("model_array_log.txt"), "array")
        self.assertEqual(sorted(ohms), [0.1, 0.9, 1.8])
        self.assertAlmostEqual(ohms[0.1], 48.2, delta=1e-9)
        self.assertAlmostEqual(ohms[1.8], 53.9, delta=1e-9)

    def test_sweep_missing(self):
        with self.assertRaises(ModelError):
            model.parse_sweep(self.read("model_array_log_short.txt"), "array")

    def test_sweep_garbled(self):
        with self.assertRaises(ModelError):
            model.parse_sweep("sweep 0.1 ohm 48.2\nsweep 0.9 ohm fifty\n", "array")


class NominalCode(unittest.TestCase):

    def test_design(self):
        self.assertEqual(model.nominal_half_codes(), 58)

    def test_known_answer(self):
        # the case gives 57 beside a scaler parameter of 55, which is not the source
        self.assertEqual(model.nominal_half_codes(case("model_ctrl_nominal.sv")), 57)

    def test_garbled(self):
        with self.assertRaises(ModelError):
            model.nominal_half_codes(case("model_ctrl_nominal_garbled.sv"))

    def test_missing(self):
        with self.assertRaises(ModelError):
            model.nominal_half_codes(case("model_ctrl_nominal_missing.sv"))

    def test_twice(self):
        with self.assertRaises(ModelError):
            model.nominal_half_codes(case("model_ctrl_nominal_twice.sv"))

    def test_no_file(self):
        with self.assertRaises(ModelError):
            model.nominal_half_codes(case("model_ctrl_nothing.sv"))


class ScaledCode(unittest.TestCase):
    # N = 27.5

    def test_known_answers(self):
        # code 5: 27.5 - 22.5 x 50 / 65 = 10.19 at 65 ohm, -4.64 at 35 ohm
        self.assertEqual(model.scaled_code(5, 0, 55), 10)
        self.assertEqual(model.scaled_code(5, 15, 55), 5)
        self.assertEqual(model.scaled_code(5, 30, 55), 0)
        # code 55: 48.65 at 65 ohm, 66.79 at 35 ohm
        self.assertEqual(model.scaled_code(55, 0, 55), 49)
        self.assertEqual(model.scaled_code(55, 30, 55), 63)
        # code 22: 23.27 and 19.64
        self.assertEqual(model.scaled_code(22, 0, 55), 23)
        self.assertEqual(model.scaled_code(22, 30, 55), 20)

    def test_half_rounds_up(self):
        # 27.5 + 3.5 x 50 / 35 = 32.5 and 27.5 - 3.5 x 50 / 35 = 22.5
        self.assertEqual(model.scaled_code(31, 30, 55), 33)
        self.assertEqual(model.scaled_code(24, 30, 55), 23)

    def test_setting_31_as_30(self):
        for code in (0, 5, 27, 40, 63):
            self.assertEqual(model.scaled_code(code, 31, 55), model.scaled_code(code, 30, 55))

    def test_other_nominal(self):
        # N = 28: 28 - 18 x 50 / 35 = 2.29 and 28 + 18 x 50 / 35 = 53.71
        self.assertEqual(model.scaled_code(10, 30, 56), 2)
        self.assertEqual(model.scaled_code(46, 30, 56), 54)

    def test_whole_nominal(self):
        # N = 29: 29 - 24 x 50 / 65 = 10.54 and 29 + 23 x 50 / 35 = 61.86;
        # at 40 ohm codes 31 and 27 give 31.5 and 26.5, both rounded up
        self.assertEqual(model.scaled_code(5, 0, 58), 11)
        self.assertEqual(model.scaled_code(52, 30, 58), 62)
        self.assertEqual(model.scaled_code(31, 25, 58), 32)
        self.assertEqual(model.scaled_code(27, 25, 58), 27)

    def test_every_code_against_fractions(self):
        for half in (55, 58):
            for code in range(64):
                for setting in range(31):
                    exact = Fraction(half, 2) + (code - Fraction(half, 2)) * 50 / (65 - setting)
                    rounded = min(max(math.floor(exact + Fraction(1, 2)), 0), 63)
                    self.assertEqual(model.scaled_code(code, setting, half), rounded, (half, code, setting))

    def test_run_off_code_n_fails(self):
        codes = {setting: model.scaled_code(22, setting, 55) for setting in range(31)}
        model.check_scaled(22, codes, 55, "array")
        codes[30] = 22
        with self.assertRaises(ModelError):
            model.check_scaled(22, codes, 55, "array")

    def test_disagreements_in_both_orders(self):
        first = {setting: 27 for setting in range(31)}
        second = dict(first)
        second[4] = 28
        second[30] = 26
        self.assertEqual(model.code_disagreements(first, second), [4, 30])
        self.assertEqual(model.code_disagreements(second, first), [4, 30])
        self.assertEqual(model.code_disagreements(first, dict(first)), [])

    def test_disagreements_unequal_settings_fail(self):
        with self.assertRaises(ModelError):
            model.code_disagreements({0: 27, 1: 27}, {0: 27})


def plot_datasheet():
    """scripts/plot_datasheet.py as a module."""
    specification = importlib.util.spec_from_file_location(
        "plot_datasheet", os.path.join(ROOT, "scripts", "plot_datasheet.py"))
    plot = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(plot)
    return plot


class SettingsFile(unittest.TestCase):
    # written by the bench, read by the datasheet script

    def test_round_trip(self):
        plot = plot_datasheet()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model_settings.csv")
            model.write_settings_csv(path, {0: 10, 30: 0}, {0: 10, 30: 1}, {0: 65.41, 30: 33.92},
                                     {0: 65.4079, 30: 33.9239})
            self.assertEqual(plot.read_settings(path), {0: (10, 10, 65.41, 65.4079), 30: (0, 1, 33.92, 33.9239)})

    def test_unequal_settings_fail(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(ModelError):
            model.write_settings_csv(os.path.join(folder, "model_settings.csv"), {0: 10, 30: 0}, {0: 10},
                                     {0: 65.4, 30: 33.9}, {0: 65.4, 30: 33.9})


class DeckValues(unittest.TestCase):

    def test_known_answer(self):
        text = model_parameters.fill_deck("title\n.include $SIGNOFF_HEADER\nlet half = $NOMINAL_HALF_CODES\n"
                                          "foreach bit 1 0\n  alter vbank$bit dc = 0\nend\n",
                                          "/h.spice", "/n.spice", {"NOMINAL_HALF_CODES": 55})
        self.assertIn(".include /h.spice", text)
        self.assertIn("let half = 55\n", text)
        self.assertIn("vbank$bit", text)

    def test_name_not_in_deck_fails(self):
        with self.assertRaises(ModelError):
            model_parameters.fill_deck("title\nlet half = 55\n", "/h", "/n", {"NOMINAL_HALF_CODES": 55})

    def test_value_left_out_fails(self):
        with self.assertRaises(ModelError):
            model_parameters.fill_deck("title\nlet half = $NOMINAL_HALF_CODES\n", "/h", "/n")

    def test_array_deck_takes_nominal_and_decision(self):
        with open(os.path.join(ROOT, "benches", "model_array.sp")) as handle:
            text = model_parameters.fill_deck(handle.read(), "/h", "/n", {
                "NOMINAL_HALF_CODES": 55, "REFERENCE_RATIO": 0.4998, "COMPARATOR_OFFSET": 0.0015})
        self.assertIn("let half = 55\n", text)
        self.assertIn("let reference_ratio = 0.4998\n", text)
        self.assertIn("let comparator_offset = 0.0015\n", text)

    def test_array_deck_without_decision_fails(self):
        with open(os.path.join(ROOT, "benches", "model_array.sp")) as handle:
            text = handle.read()
        with self.assertRaises(ModelError):
            model_parameters.fill_deck(text, "/h", "/n", {"NOMINAL_HALF_CODES": 55})


class Comparison(unittest.TestCase):

    def test_worst_in_both_orders(self):
        base = {setting: 50.0 for setting in range(31)}
        late = dict(base)
        late[3] = 50.4
        late[20] = 49.1
        self.assertEqual(model.compare(base, late), (abs(49.1 - 50.0), 20))
        self.assertEqual(model.compare(late, base), (abs(49.1 - 50.0), 20))
        early = dict(base)
        early[20] = 50.4
        early[3] = 49.1
        error, setting = model.compare(early, base)
        self.assertEqual(setting, 3)
        self.assertAlmostEqual(error, 0.9, delta=1e-9)

    def test_unequal_settings_fail(self):
        with self.assertRaises(ModelError):
            model.compare({0: 50.0, 1: 49.0}, {0: 50.0})


class ParameterFile(unittest.TestCase):

    def test_round_trip(self):
        values = model_parameters.read_parameters(case("model_parameters.txt"))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.txt")
            model_parameters.write_parameters(path, values, ["note"])
            self.assertEqual(model_parameters.read_parameters(path), values)

    def test_missing_name(self):
        with self.assertRaises(ModelError):
            model_parameters.read_parameters(case("model_parameters_missing.txt"))

    def test_garbled(self):
        with self.assertRaises(ModelError):
            model_parameters.read_parameters(case("model_parameters_garbled.txt"))

    def test_sets(self):
        values = model_parameters.read_parameters(case("model_parameters.txt"))
        drawn = dict(values, stack_g1=1.4e-3, head_ohm=30.4, bank_head_ohm=21.7)
        pessimistic = dict(values, stack_g1=1.1e-3, head_ohm=30.4, bank_head_ohm=21.7)
        with tempfile.TemporaryDirectory() as folder:
            paths = model_parameters.write_sets(folder, values, {"drawn": drawn, "pessimistic": pessimistic}, [])
            self.assertEqual(model_parameters.read_parameters(paths["judged"]), values)
            self.assertEqual(model_parameters.read_parameters(paths["drawn"])["stack_g1"], 1.4e-3)
            self.assertEqual(model_parameters.read_parameters(paths["pessimistic"])["stack_g1"], 1.1e-3)
            self.assertEqual(os.path.basename(paths["drawn"]), "model_parameters_silicon.txt")

    def test_sets_need_both_switch_views(self):
        values = model_parameters.read_parameters(case("model_parameters.txt"))
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(ModelError):
            model_parameters.write_sets(folder, values, {"drawn": values}, [])


class SiliconFile(unittest.TestCase):
    # written by the bench for each switch view, read by the datasheet script

    def test_round_trip(self):
        plot = plot_datasheet()
        codes = {setting: 30 for setting in range(31)}
        ohms = {setting: 65.0 - setting for setting in range(31)}
        errors = {setting: 0.25 * setting - 1.0 for setting in range(31)}
        with tempfile.TemporaryDirectory() as folder:
            for switch in model_parameters.SWITCH_VIEWS:
                model.write_silicon_csv(os.path.join(folder, model.SILICON_FILES[switch]), codes, ohms, errors)
            with open(os.path.join(folder, "command.log"), "w") as handle:
                handle.write("transistor_code = 29\nsilicon_code = 31\nsilicon_pessimistic_code = 32\n")
            self.assertEqual(plot.read_silicon(folder, "drawn"), (31, 29, errors))
            self.assertEqual(plot.read_silicon(folder, "pessimistic"), (32, 29, errors))

    def test_missing_setting_fails(self):
        codes = {setting: 30 for setting in range(30)}
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(ModelError):
            model.write_silicon_csv(os.path.join(folder, "model_silicon.csv"), codes, codes, codes)


def design_lengths():
    """Segment lengths from the design's .param lines, for the known answer."""
    lengths = {}
    with open(os.path.join(ROOT, "spice", "becat_array.spice")) as handle:
        for line in handle:
            match = re.match(r"^\.param\s+(\w+)_length\s*=\s*([0-9.]+)", line)
            if match:
                lengths[match.group(1)] = float(match.group(2))
    return lengths


class Model(unittest.TestCase):
    # With switches of 1 kS a finger and no wiring every element is its
    # poly alone, so the network is a sum of conductances of n L 24.8 ohm,
    # and of n L 19.7 ohm in the banks' 2.5 um poly.

    RHO = 24.8
    BANK_RHO = 19.7

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.image = os.path.join(cls.folder.name, "check.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.image, os.path.join(ROOT, "rtl", "becat_model.sv"),
                        os.path.join(ROOT, "rtl", "becat_ctrl.sv"),
                        os.path.join(ROOT, "tests", "model", "model_check.sv")], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, parameters, external=400.0):
        result = subprocess.run(["vvp", "-n", self.image, f"+becat_parameters={parameters}",
                                 f"+external_ohm={external}"], capture_output=True, text=True)
        figures = {}
        for line in result.stdout.splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                figures[words[0]] = float(words[2])
        return result, figures

    def conductances(self, head=0.0, bank_head=0.0):
        lengths = design_lengths()

        # a segment of the group's length with its two heads
        def segment(name):
            if name == "bank":
                return lengths[name] * self.BANK_RHO + 2 * bank_head
            return lengths[name] * self.RHO + 2 * head

        main = 16 / segment("base") + 1 / (4 * segment("half"))
        legs = [1 / segment(f"leg{n}") for n in range(29)] + [2 / segment("leg29")]
        bank = [1 / (4 * segment("bank")), 1 / (2 * segment("bank"))] + \
            [units / segment("bank") for units in (1, 2, 4, 8)]
        replica = 6 / (3 * segment("base")) + 4 / (2 * segment("replica_leg"))
        trial = [1 / (32 * segment("bank")), 1 / (16 * segment("bank")), 1 / (8 * segment("bank"))] + \
            [strings / (4 * segment("bank")) for strings in (1, 2, 4)]
        return main, legs, bank, replica, trial

    def test_known_answer(self):
        self.known_answer("model_parameters.txt", 0.0, 0.0)

    def test_known_answer_with_heads(self):
        self.known_answer("model_parameters_heads.txt", 30.0, 21.0)

    def test_negative_head_fails(self):
        self.assert_fatal(case("model_parameters_negative_head.txt"), "must not be negative")

    def test_negative_bank_head_fails(self):
        self.assert_fatal(case("model_parameters_negative_bank_head.txt"), "must not be negative")

    def known_answer(self, parameters, head, bank_head, external=400.0):
        main, legs, bank, replica, trial = self.conductances(head, bank_head)
        result, figures = self.run_model(case(parameters), external)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertAlmostEqual(figures["replica_ohm_0"], 1 / replica, delta=1e-3)
        self.assertAlmostEqual(figures["replica_ohm_63"], 1 / (replica + sum(trial)), delta=1e-3)
        # the search at vdd/2 against the resistor, MSB first
        code = 0
        for bit in range(5, -1, -1):
            trial_code = code | (1 << bit)
            if 1 / (replica + sum(trial[b] for b in range(6) if trial_code >> b & 1)) > external:
                code = trial_code
        self.assertEqual(figures["code"], code)
        self.assertEqual(figures["range_error"], 0)
        # the main bank at code(n) of that code
        half = model.nominal_half_codes()

        def network(setting):
            scaled = model.scaled_code(code, setting, half)
            self.assertEqual(figures[f"bank_{setting}"], scaled)
            return main + sum(bank[b] for b in range(6) if scaled >> b & 1)

        self.assertAlmostEqual(figures["setting_0"], 1 / network(0), delta=1e-4)
        self.assertAlmostEqual(figures["setting_15"], 1 / (network(15) + sum(legs[:15])), delta=1e-4)
        self.assertAlmostEqual(figures["setting_30"], 1 / (network(30) + sum(legs)), delta=1e-4)
        self.assertEqual(figures["setting_31"], figures["setting_30"])
        self.assertEqual(figures["bank_31"], figures["bank_30"])
        self.assertAlmostEqual(figures["current_at_31"], 0.9 * (network(30) + sum(legs)), delta=1e-7)
        self.assertEqual(figures["powerdown_ohm"], 1e12)
        return code, figures

    def test_code_at_400(self):
        # the design's lengths with these parameters calibrate to 25
        code, _ = self.known_answer("model_parameters.txt", 0.0, 0.0)
        self.assertEqual(code, 25)

    def test_code_n_apart_from_the_code(self):
        # 480 ohm calibrates to 11 with these parameters: code(n) is 15 at
        # 65 ohm and 3 at 35 ohm, so a bank left at the code fails
        code, figures = self.known_answer("model_parameters.txt", 0.0, 0.0, external=480.0)
        self.assertEqual(code, 11)
        self.assertEqual((figures["bank_0"], figures["bank_15"], figures["bank_30"]), (15, 11, 3))

    def test_setting_follows_on_the_third_edge(self):
        # 30 is held with clk stopped, then 15 is taken on the third edge
        _, figures = self.known_answer("model_parameters.txt", 0.0, 0.0)
        self.assertEqual(figures["stopped_ohm"], figures["setting_30"])
        self.assertEqual(figures["edge_2_ohm"], figures["setting_30"])
        self.assertEqual(figures["edge_3_ohm"], figures["setting_15"])
        self.assertNotEqual(figures["setting_15"], figures["setting_30"])

    def test_missing_resistor_ends_at_code_0(self):
        result, figures = self.run_model(case("model_parameters.txt"), external=1e12)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(figures["code"], 0)
        self.assertEqual(figures["range_error"], 1)
        # code(n) of 0: 29 - 29 x 50 / 65 = 6.69 at 65 ohm, clamped at 35 ohm
        self.assertEqual((figures["bank_0"], figures["bank_15"], figures["bank_30"]), (7, 0, 0))

    def test_shorted_resistor_ends_at_code_63(self):
        result, figures = self.run_model(case("model_parameters.txt"), external=0)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(figures["code"], 63)
        self.assertEqual(figures["range_error"], 1)
        # 29 + 34 x 50 / 65 = 55.15 at 65 ohm, clamped at 35 ohm
        self.assertEqual((figures["bank_0"], figures["bank_15"], figures["bank_30"]), (55, 63, 63))

    def assert_fatal(self, parameters, words):
        result, figures = self.run_model(parameters)
        output = result.stdout + result.stderr
        self.assertIn("FATAL", output)
        self.assertIn(words, output)
        self.assertNotIn("code", figures)

    def test_missing_file(self):
        self.assert_fatal(case("model_parameters_nothing.txt"), "cannot read")

    def test_missing_name(self):
        self.assert_fatal(case("model_parameters_missing.txt"), "has no stack_g2")

    def test_garbled_line(self):
        self.assert_fatal(case("model_parameters_garbled.txt"), "is not a number")


if __name__ == "__main__":
    unittest.main()
