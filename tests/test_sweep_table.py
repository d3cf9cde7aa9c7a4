"""Sweep table tests"""

import unittest

from tools.sweep_table import SweepError, runs


class SweepTableTest(unittest.TestCase):
    def test_figures_of_each_run(self):
        lines = ["access tt temp=27 vdd=1.3: t_access_ns=5.21",
                 "access tt temp=27 vdd=1.95: t_access_ns=3.02, q_ns=1e-9",
                 "row read_access, met on the schematic: 5.21 ns"]
        rows = runs(lines, "access")
        self.assertEqual([(row["vdd"], row["figure"], row["value"]) for row in rows],
                         [("1.3", "t_access_ns", "5.21"), ("1.95", "t_access_ns", "3.02"), ("1.95", "q_ns", "1e-9")])
        self.assertEqual(rows[0]["temp"], "27")

    def test_failed_run_is_kept(self):
        rows = runs(["macro tt vdd=1.5: ngspice stopped: timestep too small"], "macro")
        self.assertEqual(rows[0]["figure"], "failed")
        self.assertIn("timestep", rows[0]["value"])

    def test_other_bench_only_fails(self):
        with self.assertRaises(SweepError):
            runs(["access tt vdd=1.3: t_access_ns=5.2"], "macro")

    def test_garbled_line_fails(self):
        with self.assertRaises(SweepError):
            runs(["access tt vdd=1.3: t_access_ns=5.2, half of a line"], "access")

    def test_mismatch_line_fails(self):
        with self.assertRaises(SweepError):
            runs(["access tt mismatch: t_access_ns=5.2..5.4(sigma 0.1)"], "access")


if __name__ == "__main__":
    unittest.main()
