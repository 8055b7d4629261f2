#!/usr/bin/env python3
import gzip
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "reports"))
import three_state_load as load  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "three_state_load")
CELL = "stand_in__einvp_2"
COMBINATIONAL = ("A", "combinational", "")
ENABLE = ("TE", "three_state_enable", "")


def case(name):
    return os.path.join(CASES, name)


def errors(pairs):
    return [abs(ours - kit) / kit * 100 for ours, kit in pairs]


# INTERPOLATION
class Interpolation(unittest.TestCase):
    TABLE = ([0.1, 0.2, 0.4], [1.0, 2.0, 4.0], [[1.0, 2.0, 4.0], [3.0, 7.0, 11.0], [5.0, 13.0, 30.0]])

    def test_grid_points(self):
        for row, slew in enumerate(self.TABLE[0]):
            for column, value in enumerate(self.TABLE[1]):
                self.assertAlmostEqual(load.interpolate(self.TABLE, slew, value), self.TABLE[2][row][column], places=12)

    def test_off_grid_in_both_axes(self):
        self.assertAlmostEqual(load.interpolate(self.TABLE, 0.15, 1.5), (1 + 2 + 3 + 7) / 4, places=12)

        # three quarters along the slew and a quarter along the load in the last interval of both
        expected = 0.25 * 0.75 * 7 + 0.75 * 0.75 * 13 + 0.25 * 0.25 * 11 + 0.75 * 0.25 * 30
        self.assertAlmostEqual(load.interpolate(self.TABLE, 0.35, 2.5), expected, places=12)
        self.assertAlmostEqual(load.interpolate(self.TABLE, 0.4, 3.0), (13 + 30) / 2, places=12)

    def test_outside_the_index_is_not_compared(self):
        for slew, value in ((0.099, 2.0), (0.41, 2.0), (0.2, 0.999), (0.2, 4.001), (0.2, 4 + 2e-9 * 3)):
            self.assertIsNone(load.interpolate(self.TABLE, slew, value), msg=f"{slew} {value}")

        # within a billionth of the span of the end, the end
        self.assertAlmostEqual(load.interpolate(self.TABLE, 0.4, 4 + 0.5e-9 * 3), 30.0, places=6)


# MEDIAN AND WORST
class Summary(unittest.TestCase):
    def test_unequal_values_in_both_orders(self):
        entries = [(1.0, 0.1, 0.002), (5.0, 0.3, 0.004), (2.0, 0.5, 0.006)]
        for order in (entries, entries[::-1]):
            median, worst = load.summary(order)
            self.assertEqual(median, 2.0)
            self.assertEqual(worst, (5.0, 0.3, 0.004))
        for order in ([(3.0, 0.1, 0.1), (4.0, 0.2, 0.2)], [(4.0, 0.2, 0.2), (3.0, 0.1, 0.1)]):
            self.assertEqual(load.summary(order), (3.5, (4.0, 0.2, 0.2)))

    def test_nothing_compared(self):
        self.assertIsNone(load.summary([]))


# EQUAL INDEX AGAINST EQUAL OUTSIDE LOAD
class Comparison(unittest.TestCase):
    def setUp(self):
        self.result = load.compare(case("ours.lib"), case("kit.lib"), CELL)
        self.groups = self.result["groups"]

    def found(self, group, kind, mode):
        return [error for error, _, _ in self.groups[group][kind][mode]["errors"]]

    def check(self, found, expected):
        self.assertEqual(len(found), len(expected))
        for value, hand in zip(found, expected):
            self.assertAlmostEqual(value, hand, places=9)

    def test_capacitance_of_each_edge(self):
        self.assertEqual(self.result["ours"], {"rise": 0.004, "fall": 0.003})
        self.assertEqual(self.result["kit"], {"rise": 0.002, "fall": 0.002})

    def test_disable_group_left_out(self):
        self.assertEqual(list(self.groups), [COMBINATIONAL, ENABLE])

    def test_combinational_agrees_only_at_equal_outside_load(self):
        # the kit is 0.1 + 0.2 slew + 10 load and ours the same at our index - 0.004 + 0.002, so at equal
        # index the kit is 0.02 above ours, and our last column (0.012 pF) lies past the kit's 0.011 pF
        rise = self.groups[COMBINATIONAL]["cell_rise"]
        self.assertEqual(rise["entries"], 9)
        self.check(self.found(COMBINATIONAL, "cell_rise", "outside"), [0.0] * 9)
        self.check(self.found(COMBINATIONAL, "cell_rise", "index"),
                   errors([(0.14, 0.16), (0.18, 0.20), (0.18, 0.20), (0.22, 0.24), (0.22, 0.24), (0.26, 0.28)]))
        self.assertEqual((rise["index"]["outside"], rise["outside"]["outside"]), (3, 0))

        # the fall table is loaded with the fall capacitance, 0.003 pF, and its last column is the kit's last
        self.check(self.found(COMBINATIONAL, "cell_fall", "outside"), [0.0] * 9)
        self.check(self.found(COMBINATIONAL, "cell_fall", "index"),
                   errors([(0.10, 0.12), (0.18, 0.20), (0.26, 0.28), (0.12, 0.14), (0.20, 0.22), (0.28, 0.30),
                           (0.14, 0.16), (0.22, 0.24), (0.30, 0.32)]))

    def test_enable_agrees_only_at_equal_index(self):
        self.check(self.found(ENABLE, "cell_rise", "index"), [0.0] * 4)
        self.check(self.found(ENABLE, "cell_rise", "outside"),
                   errors([(0.23, 0.22), (0.255, 0.245), (0.27, 0.26), (0.295, 0.285)]))

    def test_totals(self):
        total = load.totals(self.result)
        self.assertEqual(total["entries"], 22)
        self.assertEqual([len(total[mode]["errors"]) for mode in load.MODES], [19, 22])
        median, worst = load.summary(total["index"]["errors"])
        self.assertAlmostEqual(worst[0], 100 * 0.02 / 0.12, places=9)
        self.assertEqual(worst[1:], (0.1, 0.003))
        self.assertAlmostEqual(median, 100 * 0.02 / 0.24, places=9)


# MISSING OR GARBLED INPUT
class Failures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def variant(self, name, old, new):
        with open(case(name)) as file:
            text = file.read()
        self.assertEqual(text.count(old), 1, msg=old)
        path = os.path.join(self.folder, f"{len(os.listdir(self.folder))}_{name}")
        with open(path, "w") as file:
            file.write(text.replace(old, new))
        return path

    def test_broken_inputs_fail(self):
        ours, kit = case("ours.lib"), case("kit.lib")
        broken = [
            ("kit table missing", ours, self.variant("kit.lib", 'cell_fall ("del_1_2_2")', 'cell_fell ("del_1_2_2")')),
            ("our table missing", self.variant("ours.lib", 'cell_fall ("del_1_3_3")', 'cell_fell ("del_1_3_3")'), kit),
            ("group missing", self.variant("ours.lib", '"three_state_enable"', '"three_state_enable_rise"'), kit),
            ("garbled value", self.variant("ours.lib", '"0.1400000000, 0.1800000000', '"0.14O0000000, 0.1800000000'),
             kit),
            ("value not a number", self.variant("ours.lib", '"0.2300000000, 0.2550000000', '"nan, 0.2550000000'),
             kit),
            ("garbled capacitance", self.variant("ours.lib", "rise_capacitance : 0.0040000000",
                                                 "rise_capacitance : 0.004.0"), kit),
            ("our edge capacitance missing", self.variant("ours.lib", "rise_capacitance : 0.0040000000;", ""), kit),
            ("kit capacitance missing", ours, self.variant("kit.lib", "capacitance : 0.0020000000;", "")),
            ("index not increasing", ours, self.variant("kit.lib", '"0.1000000000, 0.5000000000");\n'
                                                       '                    index_2 ("0.0010000000, 0.0110000000");\n'
                                                       '                    values ("0.2150000000',
                                                       '"0.5000000000, 0.1000000000");\n'
                                                       '                    index_2 ("0.0010000000, 0.0110000000");\n'
                                                       '                    values ("0.2150000000')),
            ("file missing", case("no_such.lib"), kit),
        ]
        for label, our_file, kit_file in broken:
            with self.assertRaises(load.StudyError, msg=label):
                load.compare(our_file, kit_file, CELL)
        with self.assertRaises(load.StudyError):
            load.compare(ours, kit, "stand_in__einvp_1")


# COMMAND LINE
class Report(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.pdk = os.path.join(self.folder, "pdk")
        self.lib = os.path.join(self.folder, "lib")
        for library in load.LIBRARIES:
            cell = f"sky130_fd_sc_{library}__einvp_2"
            for corner in ("tt_025C_1v80", "tt_100C_1v80"):
                self.place(case("ours.lib"), load.our_path(self.lib, library, corner), cell)
        self.place(case("kit.lib"), load.kit_path(self.pdk, "hd", "tt_025C_1v80"), "sky130_fd_sc_hd__einvp_2")
        self.place(case("kit.lib"), load.kit_path(self.pdk, "hd", "tt_100C_1v80"), "sky130_fd_sc_hd__einvp_2")
        self.place(case("kit.lib"), load.kit_path(self.pdk, "hdll", "tt_025C_1v80"), "sky130_fd_sc_hdll__einvp_2")
        self.output = os.path.join(self.folder, "report.md")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def place(self, source, path, cell):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(source) as file:
            text = file.read().replace(CELL, cell)
        with (gzip.open(path, "wt") if path.endswith(".gz") else open(path, "w")) as file:
            file.write(text)

    def run_report(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": self.pdk}):
            load.main(["0123abc", "a test run", "--lib", self.lib, "--out", self.output])
        with open(self.output) as file:
            return file.read()

    def test_corner_the_kit_lacks_is_reported(self):
        text = self.run_report()
        self.assertTrue(text.startswith("Generated by doc/reports/three_state_load.py at commit 0123abc "
                                        "from the run: a test run."))
        self.assertIn("| hdll | tt_100C_1v80 | not compared |", text)
        self.assertIn("hdll at tt_100C_1v80. Our file was read all the same.", text)
        self.assertIn("| hd | tt_100C_1v80 | 22 | 19 |", text)

    def test_our_file_missing_fails(self):
        os.remove(load.our_path(self.lib, "hdll", "tt_100C_1v80"))
        with self.assertRaises(load.StudyError):
            self.run_report()


if __name__ == "__main__":
    unittest.main()
