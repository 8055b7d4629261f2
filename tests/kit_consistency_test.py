#!/usr/bin/env python3
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "reports"))
import kit_consistency as study  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "kit_consistency")
INVERTER = "stand_in__inv_1"
GROUP = ("Y", "A", "negative_unate", "", 0)


def case(name):
    return os.path.join(CASES, name)


class Interpolation(unittest.TestCase):
    def setUp(self):
        self.table = study.timing_tables(case("ours.lib"), INVERTER)[GROUP]["cell_rise"]

    # corners 0.0100, 0.0700, 0.0750 and 0.1500 all differ
    def test_centre_of_the_last_interval_in_both_axes(self):
        self.assertAlmostEqual(study.bilinear(self.table, 0.15, 0.007), (0.064 + 0.110 + 0.100 + 0.150) / 4, places=12)

    def test_unequal_weights_off_the_grid_in_both_axes(self):
        # u = 0.75 along the slew, v = 0.25 along the load
        expected = 0.25 * 0.75 * 0.064 + 0.75 * 0.75 * 0.100 + 0.25 * 0.25 * 0.110 + 0.75 * 0.25 * 0.150
        self.assertAlmostEqual(study.bilinear(self.table, 0.175, 0.0055), expected, places=12)
        self.assertAlmostEqual(expected, 0.10325, places=12)

    def test_grid_point_and_upper_end(self):
        self.assertAlmostEqual(study.bilinear(self.table, 0.05, 0.004), 0.042, places=12)
        self.assertAlmostEqual(study.bilinear(self.table, 0.2, 0.01), 0.150, places=12)

    def test_just_past_either_end_fails(self):
        for slew, load in ((0.2001, 0.005), (0.0099, 0.005), (0.1, 0.0101), (0.1, 0.0009)):
            with self.assertRaises(study.StudyError):
                study.bilinear(self.table, slew, load)


class Between(unittest.TestCase):
    def test_centre_of_the_kit_cell(self):
        ours = study.timing_tables(case("ours.lib"), INVERTER)
        kit = study.timing_tables(case("kit.lib"), INVERTER)
        errors = study.between_errors(ours, kit, INVERTER)

        # kit (0.011 + 0.065 + 0.080 + 0.140) / 4 = 0.074 at slew 0.105, load 0.0055;
        # ours 0.95 * 0.75 * 0.064 + 0.05 * 0.75 * 0.100 + 0.95 * 0.25 * 0.110 + 0.05 * 0.25 * 0.150 = 0.07735
        self.assertEqual(len(errors["cell_rise"]), 1)
        self.assertAlmostEqual(errors["cell_rise"][0], 100 * (0.07735 - 0.074) / 0.074, places=9)
        self.assertEqual(errors["cell_fall"], [])

    def test_groups_that_differ_fail(self):
        ours = study.timing_tables(case("ours.lib"), INVERTER)
        kit = {("Y", "B", "negative_unate", "", 0): study.timing_tables(case("kit.lib"), INVERTER)[GROUP]}
        with self.assertRaises(study.StudyError):
            study.between_errors(ours, kit, INVERTER)


class Liberty(unittest.TestCase):
    def test_cell_among_others_with_attributes_after_tables(self):
        groups = study.timing_tables(case("kit.lib"), INVERTER)
        self.assertEqual(list(groups), [GROUP])
        index_1, index_2, rows = groups[GROUP]["cell_rise"]
        self.assertEqual((index_1, index_2, rows), ([0.01, 0.2], [0.001, 0.01], [[0.011, 0.065], [0.08, 0.14]]))

    def test_missing_garbled_or_absent_input_fails(self):
        for name, cell in (("unclosed.lib", INVERTER), ("ragged.lib", INVERTER), ("no_such.lib", INVERTER),
                           ("kit.lib", "stand_in__nand2_1"), ("kit.lib", "stand_in__buf_1")):
            with self.assertRaises(study.StudyError, msg=f"{name} {cell}"):
                study.timing_tables(case(name), cell)


class Reference(unittest.TestCase):
    def test_signed_errors_and_kit_values_at_zero(self):
        errors, non_positive = study.read_reference(case("kit-hd/models/reference.ss_100C_1v60.csv"))
        self.assertEqual(errors, {(INVERTER, "cell_rise"): [-10.0, 25.0]})
        self.assertEqual(non_positive, 1)

    def test_missing_column_garbled_row_or_file_fails(self):
        for name in ("no_kit_column.csv", "garbled.csv", "no_such.csv"):
            with self.assertRaises(study.StudyError, msg=name):
                study.read_reference(case(name))


class HandCheck(unittest.TestCase):
    references = os.path.join(CASES, "kit-{library}", "models", "reference.{corner}.csv")

    def test_agreeing_figure_is_taken(self):
        _, found = study.check_hand(case("hand_right.md"), self.references)
        self.assertAlmostEqual(found, 25.0, places=9)

    def test_swapped_sign_fails(self):
        with self.assertRaises(study.StudyError):
            study.check_hand(case("hand_wrong.md"), self.references)


class ArcsCheck(unittest.TestCase):
    smaller = {"name": "lib__xnor2_1/ss_100C_1v60/delay/A-Y@(!B)/fall", "status": "fail",
               "text": "the table gives 641.2 ps; ngspice 676.7 ps (-5.2%, allowed 33.8 ps)"}
    larger = {"name": "lib__xnor2_1/ss_100C_1v60/slew/B-Y@(A)/rise/between", "status": "fail",
              "text": "the table gives 696.3 ps; ngspice 801.9 ps (-13.2%, allowed 40.1 ps)"}

    def test_largest_difference_in_both_orders(self):
        for items in ([self.smaller, self.larger], [self.larger, self.smaller]):
            self.assertEqual(study.failed_items(items), "xnor2_1 2 (delay fall, slew rise, largest -13.2 %)")

    def test_items_of_the_point_only(self):
        report = {"checks": {"arcs": {"items": [self.smaller, {"name": "lib__inv_1/ss_100C_1v60/capacitance/A",
                                                                "status": "pass"},
                                                 {"name": "lib__inv_1/ss_100C_1v40/capacitance/A", "status": "pass"}]}}}
        passed, total, failed = study.arcs_verdicts(report, "ss_100C_1v60", "report.json")
        self.assertEqual((passed, total, failed), (1, 2, [self.smaller]))
        with self.assertRaises(study.StudyError):
            study.arcs_verdicts(report, "ff_n40C_1v95", "report.json")


class Histogram(unittest.TestCase):
    def test_every_value_is_counted_once(self):
        values = [-60.0, -2.5, 0.0, 4.99, 5.0, 49.9, 50.0]
        lines = study.histogram(values)
        self.assertEqual(sum(int(line.split()[-2] if line.split()[-1].startswith("#") else line.split()[-1])
                             for line in lines), len(values))


if __name__ == "__main__":
    unittest.main()
