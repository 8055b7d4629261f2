#!/usr/bin/env python3
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "reports"))
import disable_scan as scan  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "disable_scan")
CELL = "stand_in__einvp_2"


def case(name):
    return os.path.join(CASES, name)


class KitTables(unittest.TestCase):
    def test_one_disable_group(self):
        tables = scan.disable_tables(case("kit.lib"), CELL)
        self.assertEqual(tables["rise"][0], [0.01, 0.1, 1.5])
        # the combinational cell_rise of the same pin is not a disable table
        self.assertEqual(tables["rise"][1], [0.015, 0.0175, 0.055])
        self.assertEqual(tables["fall"][1], [0.098, 0.15, 0.38])
        self.assertAlmostEqual(tables["rise"][2], (0.018 / 0.0175 - 1) * 100)
        self.assertAlmostEqual(tables["fall"][2], (0.099 / 0.098 - 1) * 100)

    def test_rise_and_fall_groups(self):
        tables = scan.disable_tables(case("split.lib"), CELL)
        self.assertEqual(tables["rise"][1], [0.016, 0.05])
        self.assertEqual(tables["fall"][1], [0.11, 0.38])

    def test_header(self):
        header = scan.header(case("kit.lib"))
        self.assertEqual(header["derate"], 0.75)
        self.assertAlmostEqual(header["ramp_per_slew"], 1.25)
        self.assertEqual(header["thresholds"], (20, 80))
        self.assertEqual(header["input_threshold"], 0.5)
        self.assertEqual(header["time_unit"], 1e-9)

    def test_bad_input_fails(self):
        for name in ("garbled.lib", "missing.lib", "unknown_type.lib", "duplicate.lib", "no_such.lib"):
            with self.subTest(name=name), self.assertRaises(scan.ScanError):
                scan.disable_tables(case(name), CELL)
        with self.assertRaises(scan.ScanError):
            scan.disable_tables(case("kit.lib"), "nokit__einvp_2")
        with self.assertRaises(scan.ScanError):
            scan.header(case("no_derate.lib"))


class Picking(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for errors in ([3.0, -7.0, 5.0], [5.0, -7.0, 3.0]):
            with self.subTest(errors=errors):
                self.assertEqual(scan.summary(errors), (5.0, -7.0))
        for errors in ([2.0, 9.0, -4.0], [-4.0, 9.0, 2.0]):
            with self.subTest(errors=errors):
                self.assertEqual(scan.summary(errors), (4.0, 9.0))

    def test_least_median_in_both_orders(self):
        rows = [(("mid", 0.1), (17.5, 33.7)), (("rail", 0.08), (11.6, 30.5))]
        self.assertEqual(scan.least_median(dict(rows)), ("rail", 0.08))
        self.assertEqual(scan.least_median(dict(reversed(rows))), ("rail", 0.08))

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(scan.ScanError):
            scan.summary([])
        with self.assertRaises(scan.ScanError):
            scan.least_median({})


class Measurements(unittest.TestCase):
    def values(self, start, end):
        values = {"tin_1": 60e-12, "i0_1": start, "iend_1": end}
        for k in range(len(scan.FRACTIONS)):
            values[f"off{k}_1"] = 60e-12 + (k + 1) * 1e-12
        return values

    def test_delay(self):
        out = scan.delays("deck.sp", "rise", self.values(-300e-6, 0), 1, 1e-9)
        self.assertAlmostEqual(out[scan.FRACTIONS[0]][0], 0.001)
        self.assertAlmostEqual(out[scan.FRACTIONS[-1]][0], 0.001 * len(scan.FRACTIONS))

    def test_end_current_at_the_limit(self):
        start = -300e-6
        limit = min(scan.FRACTIONS) * start
        scan.delays("deck.sp", "rise", self.values(start, limit * 0.999), 1, 1e-9)
        with self.assertRaises(scan.ScanError):
            scan.delays("deck.sp", "rise", self.values(start, limit * 1.001), 1, 1e-9)

    def test_start_current_sign(self):
        scan.delays("deck.sp", "fall", self.values(120e-6, 0), 1, 1e-9)
        for edge, start in (("rise", 120e-6), ("fall", -300e-6), ("rise", 0.0)):
            with self.subTest(edge=edge, start=start), self.assertRaises(scan.ScanError):
                scan.delays("deck.sp", edge, self.values(start, 0), 1, 1e-9)


class WrittenRows(unittest.TestCase):
    def test_slew_tolerance(self):
        slews, values = [0.01, 0.0230506, 1.5], [1.0, 2.0, 3.0]
        self.assertEqual(scan.rows_at(slews, values, [1.5, 0.02305058], "written"), [3.0, 2.0])
        self.assertEqual(scan.rows_at(slews, values, [0.0230506 * (1 + 0.9e-4)], "written"), [2.0])
        with self.assertRaises(scan.ScanError):
            scan.rows_at(slews, values, [0.0230506 * (1 + 1.1e-4)], "written")


if __name__ == "__main__":
    unittest.main()
