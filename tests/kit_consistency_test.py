#!/usr/bin/env python3
import os
import sys
import types
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "reports"))
import kit_consistency as study  # noqa: E402
import kit_variants as variants  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "kit_consistency")
INVERTER = "stand_in__inv_1"
GROUP = ("Y", "A", "negative_unate", "", 0)


def case(name):
    return os.path.join(CASES, name)


class Entries(unittest.TestCase):
    def split(self, name):
        ours = {INVERTER: study.timing_tables(case("ours.lib"), INVERTER)}
        kits = {INVERTER: study.timing_tables(case("kit.lib"), INVERTER)}
        return study.split_entries(study.read_reference(case(name)), ours, kits, name)

    def test_kit_grid_and_between_by_hand(self):
        grid, between, non_positive = self.split("kit-hd/models/reference.ss_100C_1v60.csv")

        # the kit's index holds slews 0.01 and 0.2 and loads 0.001 and 0.01, our rows 0 and 3, columns 0 and 2
        expected_grid = [100 * (10 - 11) / 11, 100 * (70 - 65) / 65, 100 * (75 - 80) / 80, 100 * (150 - 140) / 140]
        expected_between = [-25.0, 0.0, 100 * (42 - 45) / 45, 100 * (86 - 80) / 80, 100 * (40 - 45) / 45,
                            100 * (64 - 62) / 62, 100 * (110 - 95) / 95, 0.0]
        for found, expected in ((grid[(INVERTER, "cell_rise")], expected_grid),
                                (between[(INVERTER, "cell_rise")], expected_between)):
            self.assertEqual(len(found), len(expected))
            for value, hand in zip(found, expected):
                self.assertAlmostEqual(value, hand, places=9)
        self.assertEqual(non_positive, 0)

    def test_kit_value_at_zero_is_counted_apart(self):
        grid, between, non_positive = self.split("kit_at_zero.csv")
        self.assertEqual((len(grid[(INVERTER, "cell_rise")]), len(between[(INVERTER, "cell_rise")]), non_positive),
                         (4, 7, 1))

    def test_rows_that_do_not_follow_the_tables_fail(self):
        for name in ("rows_out_of_order.csv", "kit_value_off.csv", "row_missing.csv"):
            with self.assertRaises(study.StudyError, msg=name):
                self.split(name)

    def test_arc_names(self):
        self.assertEqual(study.arc_key("A-Y@(!B)", "here"), ("Y", "A", "!B"))
        self.assertEqual(study.arc_key("A1-Y", "here"), ("Y", "A1", ""))
        with self.assertRaises(study.StudyError):
            study.arc_key("A to Y", "here")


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
    def test_missing_column_garbled_row_or_file_fails(self):
        for name in ("no_kit_column.csv", "garbled.csv", "no_such.csv"):
            with self.assertRaises(study.StudyError, msg=name):
                study.read_reference(case(name))


class HandCheck(unittest.TestCase):
    references = os.path.join(CASES, "kit-{library}", "models", "reference.{corner}.csv")

    def test_agreeing_figure_is_taken(self):
        _, found = study.check_hand(case("hand_right.md"), self.references)
        self.assertAlmostEqual(found, -25.0, places=9)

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


class Limits(unittest.TestCase):
    def test_kit_median_just_past_ten_percent(self):
        self.assertTrue(study.meets(10.0))
        self.assertFalse(study.meets(10.001))

    def test_offset_cell_just_past_five_percent_and_of_one_sign(self):
        self.assertFalse(study.offset([-1, -2, -3, -4], -5.0))
        self.assertTrue(study.offset([-1, -2, -3, -4], -5.001))
        self.assertTrue(study.offset([1, 2, 3, 4], 5.001))
        self.assertFalse(study.offset([-1, 2, -3, -4], -5.001))


class Histogram(unittest.TestCase):
    def test_every_value_is_counted_once(self):
        values = [-60.0, -2.5, 0.0, 4.99, 5.0, 49.9, 50.0]
        lines = study.histogram(values)
        self.assertEqual(sum(int(line.split()[-2] if line.split()[-1].startswith("#") else line.split()[-1])
                             for line in lines), len(values))


class SlowestSideState(unittest.TestCase):
    table = {"pin": "Y", "related_pin": "A", "sense": "positive_unate", "kind": "cell_rise", "slews": [0.1],
             "loads": [0.01], "values": numpy.array([[0.2]])}

    @staticmethod
    def row(delay, transition):
        return {"slew": 0.1, "load": 0.01, "delay": delay, "transition": transition,
                "ecsm": {0.1: delay - 0.02, 0.4: delay - 0.01, 0.5: delay, 0.6: delay + 0.01, 0.9: delay + 0.03}}

    def compare(self, kind, first, second):
        table = dict(self.table, kind=kind)
        arcs = {"A_rise_Y_rise_B0": [self.row(*first)], "A_rise_Y_rise_B1": [self.row(*second)]}
        return variants.compare(types.SimpleNamespace(variant="baseline"), [table], arcs, [(0.1, 0.01)])[0]

    def test_slowest_delay_in_both_orders(self):
        for first, second, arc in (((0.25, 0.05), (0.30, 0.04), "A_rise_Y_rise_B1"),
                                   ((0.30, 0.04), (0.25, 0.05), "A_rise_Y_rise_B0")):
            entry = self.compare("cell_rise", first, second)
            self.assertEqual((entry["ours"], entry["arc"]), (0.30, arc))
            self.assertAlmostEqual(entry["error_pct"], 50.0, places=9)

            # the transition table takes the slowest state's transition, and reports the largest apart
            entry = self.compare("rise_transition", first, second)
            self.assertEqual((entry["ours"], entry["largest_transition"]), (0.04, 0.05))

    def test_kit_tables_through_the_shared_reader(self):
        tables = variants.kit_tables(case("kit.lib"), INVERTER)
        self.assertEqual([(t["related_pin"], t["sense"], t["kind"], t["slews"], t["loads"]) for t in tables],
                         [("A", "negative_unate", "cell_rise", [0.01, 0.2], [0.001, 0.01])])
        self.assertEqual(tables[0]["values"].tolist(), [[0.011, 0.065], [0.08, 0.14]])
        for name in ("unclosed.lib", "no_such.lib"):
            with self.assertRaises(variants.RunError, msg=name):
                variants.kit_tables(case(name), INVERTER)

    def test_missing_arc_or_garbled_point_fails(self):
        with self.assertRaises(variants.RunError):
            variants.compare(types.SimpleNamespace(variant="baseline"), [dict(self.table, related_pin="B")],
                             {"A_rise_Y_rise_B0": [self.row(0.25, 0.05)]}, [(0.1, 0.01)])
        garbled = self.row(0.25, 0.05)
        garbled["ecsm"][0.5] = 0.26
        with self.assertRaises(variants.RunError):
            variants.compare(types.SimpleNamespace(variant="baseline"), [self.table],
                             {"A_rise_Y_rise_B0": [garbled]}, [(0.1, 0.01)])


class PointPrint(unittest.TestCase):
    def setUp(self):
        with open(case("point_inv_1.txt")) as stream:
            self.text = stream.read()

    def test_rows_by_arc_in_order(self):
        arcs = variants.read_points(self.text, "point_inv_1.txt")
        self.assertEqual(sorted(arcs), ["A_fall_Y_rise", "A_rise_Y_fall"])
        rows = arcs["A_fall_Y_rise"]
        self.assertEqual([(row["slew"], row["load"]) for row in rows], [(0.01, 0.0005), (1.5, 0.2)])
        self.assertEqual(rows[0]["delay"], rows[0]["ecsm"][0.5])

    def test_header_without_units_or_in_other_units_fails(self):
        header = self.text.splitlines()[0]
        for edited in (header.replace("slew_ns load_pF delay_ns transition_ns edge_ns", "slew load delay transition edge_s")
                       .replace("ecsm_ns(", "ecsm("),
                       header.replace("slew_ns", "slew_ps"),
                       header.replace("load_pF", "load_fF"),
                       header.replace("ecsm_ns(", "ecsm_ps(")):
            with self.assertRaises(variants.RunError, msg=edited):
                variants.read_points(self.text.replace(header, edited), "edited")

    def test_short_row_or_empty_print_fails(self):
        lines = self.text.splitlines()
        with self.assertRaises(variants.RunError):
            variants.read_points("\n".join([lines[0], lines[1].rsplit(" ", 1)[0]]), "short")
        with self.assertRaises(variants.RunError):
            variants.read_points(lines[0], "header only")
        with self.assertRaises(variants.RunError):
            variants.read_points("", "empty")


if __name__ == "__main__":
    unittest.main()
