"""Restart bench figures"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

from tests.synthetic import STROBE_DELAY, restart_table, write_table
from vicsa import pattern, restart
from vicsa.waves import WaveError

ROOT = os.path.join(os.path.dirname(__file__), "..")


def clamp_at(moment, tau=100e-9):
    """The synthetic VCG at a moment after the supply's return."""
    back = pattern.restart_supply_ns()[3] * 1e-9
    return 0.37 + 0.5 * math.exp(-(moment - back) / tau)


class RestartPatternTest(unittest.TestCase):

    def test_timeline(self):
        print("the supply is off 2 us, RST_N rises 2 ns after it returns, and the search follows whole periods later")
        fall, off, rise, back = pattern.restart_supply_ns()
        self.assertEqual((off - fall, rise - off, back - rise), (10.0, 2000.0, 10.0))
        self.assertEqual(pattern.restart_release_ns() - back, 2.0)
        shift = pattern.restart_shift()
        self.assertEqual(pattern.edge_ns(shift) - pattern.edge_ns(0), back - pattern.RAMP_NS)
        self.assertGreater(pattern.edge_ns(pattern.sign_cycle(shift)), back + 150)

    def test_vectors(self):
        print("the restart vectors hold RST_N low through the dip and search after the shift")
        lines = pattern.offset_vector_lines(pattern.restart_shift(), pattern.restart_release_ns())
        header = lines[0].split()[1:]
        rows = [line.split() for line in lines[1:]]
        reset = header.index("RST_N") + 1
        search = header.index("SEARCH") + 1
        rises = [float(row[0]) * 1e9 for before, row in zip(rows, rows[1:]) if before[reset] == "0s" and row[reset] == "1s"]
        self.assertEqual([round(moment, 3) for moment in rises], [pattern.restart_release_ns()])
        first_search = min(float(row[0]) * 1e9 for row in rows if row[search] == "1s")
        first, _ = pattern.offset_window(pattern.restart_shift())
        self.assertAlmostEqual(first_search, pattern.edge_ns(first) + pattern.SETTLE_NS, places=3)


class RestartFiguresTest(unittest.TestCase):

    def test_known_settling(self):
        print("a load current rising with 40 ns settles 129 ns after the supply, and with 80 ns at 249 ns")
        self.assertAlmostEqual(restart.settle_ns(restart_table([0.1e-6] * 4), pattern.restart_shift()), 129.0, delta=0.01)
        slow = restart_table([0.1e-6] * 4, settle_tau=80e-9)
        self.assertAlmostEqual(restart.settle_ns(slow, pattern.restart_shift()), 249.0, delta=0.01)

    def test_clamp_at_first_decision(self):
        print("VCG and VBP are read at the strobe of the sign decision, not a cycle early or late")
        shift = pattern.restart_shift()
        found = restart.at_strobes(restart_table([0.1e-6] * 4), shift)
        strobe = pattern.edge_ns(pattern.sign_cycle(shift)) * 1e-9 + STROBE_DELAY
        self.assertAlmostEqual(found["vcg_first_v"], clamp_at(strobe), delta=1e-3)
        self.assertNotAlmostEqual(found["vcg_first_v"], clamp_at(strobe - 20e-9), delta=5e-3)
        self.assertNotAlmostEqual(found["vcg_first_v"], clamp_at(strobe + 20e-9), delta=5e-3)
        last = pattern.edge_ns(pattern.offset_window(shift)[1]) * 1e-9 + STROBE_DELAY
        self.assertAlmostEqual(found["vcg_error_mv"], (clamp_at(strobe) - clamp_at(last)) * 1e3, delta=1.0)
        self.assertGreater(found["vcg_error_mv"], 0)
        self.assertLess(found["vbp_error_mv"], 0)

    def test_worst_residual(self):
        print("the residual after the restart is the worst of four, in either order")
        for trips in ([0.12e-6, -0.83e-6, 0.4e-6, 0.05e-6], [0.05e-6, 0.4e-6, -0.83e-6, 0.12e-6]):
            found, _ = restart.figures(restart_table(trips))
            self.assertAlmostEqual(found["residual_ua"], 0.83, delta=0.02)

    def test_no_load_current(self):
        print("a load meter that reads nothing fails")
        with self.assertRaises(WaveError):
            restart.settle_ns(restart_table([0.1e-6] * 4, load=0.0), pattern.restart_shift())

    def test_missing_and_garbled_tables(self):
        print("the bench fails on a missing, a garbled and a short table")
        with tempfile.TemporaryDirectory() as folder:
            command = [sys.executable, "-m", "vicsa.restart", "--dir", folder]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            with open(os.path.join(folder, restart.TABLE), "w") as handle:
                handle.write("time v(clk)\n0 0\n1e-9 garbage\n")
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            table = restart_table([0.1e-6] * 4)
            del table["v(xcore.vcg)"]
            write_table(table, os.path.join(folder, restart.TABLE))
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("v(xcore.vcg)", result.stderr)

    def test_whole_run(self):
        print("the bench prints the residual, the bias at the first decision and the settling")
        with tempfile.TemporaryDirectory() as folder:
            write_table(restart_table([0.3e-6, -0.2e-6, 0.1e-6, 0.0]), os.path.join(folder, restart.TABLE))
            result = subprocess.run([sys.executable, "-m", "vicsa.restart", "--dir", folder], cwd=ROOT,
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            lines = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(lines["residual_ua"]), 0.3, delta=0.02)
            self.assertAlmostEqual(float(lines["settle_ns"]), 129.0, delta=0.01)
            self.assertIn("vcg_first_v", lines)


if __name__ == "__main__":
    unittest.main()
