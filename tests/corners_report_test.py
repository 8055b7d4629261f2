#!/usr/bin/env python3
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "reports"))
import corners  # noqa: E402

COMMAND = "build/fawave char --pairs cells/pairs.txt --cells buf_1,inv_1 --corner tt_100C_1v80"


class HeldCores(unittest.TestCase):
    def test_plain_command_counts_every_core(self):
        self.assertEqual(corners.held_cores(COMMAND), (COMMAND, os.cpu_count(), "as nproc counts them"))

    def test_ranges_and_lists(self):
        self.assertEqual(corners.held_cores("taskset -c 2-7 " + COMMAND)[:2], (COMMAND, 6))
        self.assertEqual(corners.held_cores("taskset -c 0,1 " + COMMAND)[:2], (COMMAND, 2))
        self.assertEqual(corners.held_cores("taskset -c 0,2-3 " + COMMAND)[:2], (COMMAND, 3))

    def test_garbled_list_or_other_command_fails(self):
        for line in ["taskset -c 7-2 " + COMMAND, "taskset -c 1-2-3 " + COMMAND, "build/fawave point --cell inv_1"]:
            with self.assertRaises(SystemExit, msg=line):
                corners.held_cores(line)


if __name__ == "__main__":
    unittest.main()
