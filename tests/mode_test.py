#!/usr/bin/env python3
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "reports"))
import mode  # noqa: E402

LOG = """Note: Compatibility modes selected: hs a
fall_in             =  1.125000e-10
rise_out            =  4.853425e-10
rise_in             =  1.022500e-08
fall_out            =  1.033567e-08
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xdut.x1:phighvt_model

       lmin               1.8e-07
       lmax               2.5e-07
       wmin                 1e-06
       wmax                 3e-06
"""

HEADER = """    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
"""


class Log(unittest.TestCase):
    def test_delays_and_bin(self):
        values = mode.read_log(LOG, "stand-in.log")
        self.assertAlmostEqual(values["rise_ps"], 372.8425, places=6)
        self.assertAlmostEqual(values["fall_ps"], 110.67, places=6)
        self.assertEqual(values["bins"], [(1.8e-07, 2.5e-07, 1e-06, 3e-06)])

    def test_missing_measure_fails(self):
        text = LOG.replace("fall_out            =  1.033567e-08\n", "")
        with self.assertRaisesRegex(mode.StudyError, "stand-in.log: 0 values of fall_out"):
            mode.read_log(text, "stand-in.log")

    def test_repeated_measure_fails(self):
        with self.assertRaisesRegex(mode.StudyError, "2 values of rise_in"):
            mode.read_log(LOG + "rise_in = 1e-8\n", "stand-in.log")

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(mode.StudyError, "rise_out is not a number: 4.8x"):
            mode.read_log(LOG.replace("4.853425e-10", "4.8x"), "stand-in.log")

    def test_error_line_fails(self):
        with self.assertRaisesRegex(mode.StudyError, "printed an error"):
            mode.read_log("Error: no such vector v(y)\n" + LOG, "stand-in.log")


class Change(unittest.TestCase):
    def test_sign_follows_the_mode_in_both_orders(self):
        self.assertAlmostEqual(mode.change_pct(100.0, 115.8), 15.8, places=9)
        self.assertAlmostEqual(mode.change_pct(115.8, 100.0), (100.0 / 115.8 - 1) * 100, places=9)

    def test_no_delay_without_the_mode_fails(self):
        with self.assertRaises(mode.StudyError):
            mode.change_pct(0.0, 10.0)

    def test_bound_just_inside_and_past(self):
        self.assertLessEqual(mode.within_bound(104.99, 100.0), 1.0)
        self.assertGreater(mode.within_bound(105.01, 100.0), 1.0)
        self.assertLessEqual(mode.within_bound(11.99, 10.0), 1.0)   # 2 ps is the larger bound below 40 ps
        self.assertGreater(mode.within_bound(12.01, 10.0), 1.0)


class Header(unittest.TestCase):
    def test_values_read(self):
        values = mode.read_header(HEADER, "stand-in.lib")
        self.assertEqual(values["slew_derate_from_library"], 0.75)
        self.assertEqual(values["slew_upper_threshold_pct_fall"], 80.0)

    def test_missing_or_repeated_value_fails(self):
        with self.assertRaisesRegex(mode.StudyError, "0 values of slew_derate_from_library"):
            mode.read_header(HEADER.replace("slew_derate_from_library", "derate"), "stand-in.lib")
        with self.assertRaisesRegex(mode.StudyError, "2 values of input_threshold_pct_rise"):
            mode.read_header(HEADER + "    input_threshold_pct_rise : 50;\n", "stand-in.lib")

    def test_unequal_thresholds_fail(self):
        with self.assertRaisesRegex(mode.StudyError, "thresholds differ"):
            mode.read_header(HEADER.replace("output_threshold_pct_rise : 50", "output_threshold_pct_rise : 45"),
                             "stand-in.lib")


class Corner(unittest.TestCase):
    def test_names(self):
        self.assertEqual(mode.corner_of("ss_n40C_1v44"), ("ss", -40, 1.44))
        self.assertEqual(mode.corner_of("ff_100C_1v95"), ("ff", 100, 1.95))

    def test_made_up_section_fails(self):
        with self.assertRaisesRegex(mode.StudyError, "nokit_n40C_1v60"):
            mode.corner_of("nokit_n40C_1v60")


class Point(unittest.TestCase):
    TEXT = ("# arc slew_ns load_pF delay_ns transition_ns\n"
            "A_fall_Y_rise 0.1 0.01 0.3728425 0.5311901 0.5555 0 0\n"
            "A_rise_Y_fall 0.1 0.01 0.1006764 0.0984540 0.1049 0 0\n")

    def test_both_arcs(self):
        delays = mode.read_point(self.TEXT, "stand-in")
        self.assertAlmostEqual(delays["rise_ps"], 372.8425, places=6)
        self.assertAlmostEqual(delays["fall_ps"], 100.6764, places=6)

    def test_missing_arc_or_short_line_fails(self):
        with self.assertRaisesRegex(mode.StudyError, "not A_fall_Y_rise and A_rise_Y_fall"):
            mode.read_point(self.TEXT.splitlines(keepends=True)[1], "stand-in")
        with self.assertRaisesRegex(mode.StudyError, "unparsed line"):
            mode.read_point(self.TEXT + "A_rise\n", "stand-in")


class Netlist(unittest.TestCase):
    def test_transistors_and_a_netlist_without(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.spice")
            with open(path, "w") as file:
                file.write(".subckt inv A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                           "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18\nC0 Y 0 1f\n.ends\n")
            self.assertEqual(mode.transistors(path), [("x0", "nfet_01v8", 0.65, 0.15), ("x1", "pfet_01v8_hvt", 1.0, 0.18)])
            with open(path, "w") as file:
                file.write(".subckt inv A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")
            with self.assertRaisesRegex(mode.StudyError, "X0 has no w or l"):
                mode.transistors(path)
            with open(path, "w") as file:
                file.write(".subckt inv A Y\nC0 Y 0 1f\n.ends\n")
            with self.assertRaisesRegex(mode.StudyError, "no transistor"):
                mode.transistors(path)


if __name__ == "__main__":
    unittest.main()
