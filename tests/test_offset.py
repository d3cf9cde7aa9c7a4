"""Offset bench figures"""

import os
import subprocess
import sys
import tempfile
import unittest

from tests.synthetic import offset_table, search_levels, write_table
from vicsa import offset
from vicsa.waves import WaveError

ROOT = os.path.join(os.path.dirname(__file__), "..")
STEP = 31.25e-9


class TripPointTest(unittest.TestCase):

    def reads(self, trip):
        return [(level, int(level < trip)) for level in search_levels(trip)]

    def test_known_trips(self):
        print("a search of known trips on either side of zero ends within half a step of each")
        for trip in (0.37e-6, -0.37e-6, 1.9e-6, -6.2e-6, 0.01e-6):
            found = offset.trip_point(self.reads(trip))
            self.assertAlmostEqual(found, trip, delta=STEP / 2 + 1e-12)

    def test_bracket_mean(self):
        print("the trip is the mean of the highest 1 and the lowest 0")
        reads = [(0.0, 1), (0.5e-6, 0), (0.25e-6, 1), (0.3e-6, 0), (0.28e-6, 1)]
        self.assertAlmostEqual(offset.trip_point(reads), 0.29e-6, delta=1e-12)

    def test_outside_range(self):
        print("a search whose reads all decide alike fails, at either end")
        for trip in (9e-6, -9e-6):
            with self.assertRaises(WaveError):
                offset.trip_point(self.reads(trip))

    def test_contradicting_reads(self):
        print("a 1 far above a 0 fails, and one level decided both ways is the trip")
        with self.assertRaises(WaveError):
            offset.trip_point([(0.0, 0), (0.4e-6, 1), (0.2e-6, 0)])
        reads = [(-1.0e-6, 0), (-2.0e-6, 1), (-1.5e-6, 1), (-1.25e-6, 0), (-1.5e-6, 0)]
        self.assertAlmostEqual(offset.trip_point(reads), -1.5e-6, delta=1e-12)
        reads = [(0.30e-6, 1), (0.27e-6, 0), (0.0, 1), (0.5e-6, 0)]
        self.assertAlmostEqual(offset.trip_point(reads), 0.285e-6, delta=1e-12)

    def test_undecided_read(self):
        print("an undecided read inside the bracket is the trip, outside it fails")
        self.assertEqual(offset.trip_point([(0.0, 1), (0.05e-6, None), (0.1e-6, 0)]), 0.05e-6)
        with self.assertRaises(WaveError):
            offset.trip_point([(0.0, 1), (0.2e-6, None), (0.1e-6, 0)])

    def test_wide_bracket(self):
        print("a search that did not close on the trip fails")
        with self.assertRaises(WaveError):
            offset.trip_point([(0.0, 1), (0.5e-6, 0)])

    def test_worst_in_both_orders(self):
        print("the worst magnitude is found whichever comes first, and a negative one counts")
        self.assertEqual(offset.worst([0.2, -0.9]), 0.9)
        self.assertEqual(offset.worst([-0.9, 0.2]), 0.9)
        self.assertEqual(offset.worst([-0.3, 0.8]), 0.8)
        self.assertEqual(offset.worst([0.8, -0.3]), 0.8)
        with self.assertRaises(ValueError):
            offset.worst([])


class FiguresTest(unittest.TestCase):

    def test_worst_residual_and_codes(self):
        print("the figure is the worst residual of four amplifiers, in either order, with their codes")
        for trips in ([0.12e-6, -0.83e-6, 0.4e-6, 0.05e-6], [0.05e-6, 0.4e-6, -0.83e-6, 0.12e-6]):
            found, codes = offset.figures(offset_table(trips))
            self.assertAlmostEqual(found["residual_ua"], 0.83, delta=0.02)
            self.assertEqual(codes, [0b00010, 0b10000, 0b01111, 0b11011])

    def test_meters_read_as_drawn(self):
        print("a meter reading twice the level doubles the trip")
        found, _ = offset.figures(offset_table([0.6e-6] * 4, gain=2.0))
        self.assertAlmostEqual(found["residual_ua"], 1.2, delta=0.04)

    def test_swapped_sides(self):
        print("current drawn from DLB counts negative")
        table = offset_table([0.6e-6, 0.1e-6, 0.1e-6, 0.1e-6])
        table["i(v.xlogic.xinject_dl0.vmeter)"], table["i(v.xlogic.xinject_dlb0.vmeter)"] = \
            table["i(v.xlogic.xinject_dlb0.vmeter)"], table["i(v.xlogic.xinject_dl0.vmeter)"]
        with self.assertRaises(WaveError):
            offset.figures(table)

    def test_meters_not_measuring(self):
        print("meters that see no drawn current, or a tenth of it, fail")
        for gain in (0.0, 0.1):
            with self.assertRaises(WaveError):
                offset.figures(offset_table([0.1e-6] * 4, gain=gain))

    def test_ready_late(self):
        print("a search that starts before READY fails")
        with self.assertRaises(WaveError):
            offset.figures(offset_table([0.1e-6] * 4, ready=False))

    def test_missing_and_garbled_tables(self):
        print("the bench fails on a missing, a garbled and a short table")
        with tempfile.TemporaryDirectory() as folder:
            command = [sys.executable, "-m", "vicsa.offset", "--dir", folder]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            with open(os.path.join(folder, offset.TABLE), "w") as handle:
                handle.write("time v(clk)\n0 0\n1e-9 garbage\n")
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            table = offset_table([0.1e-6] * 4)
            del table["v(q2)"]
            write_table(table, os.path.join(folder, offset.TABLE))
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("v(q2)", result.stderr)

    def test_whole_run(self):
        print("the bench prints the worst residual and four codes from a table")
        with tempfile.TemporaryDirectory() as folder:
            write_table(offset_table([0.3e-6, -0.2e-6, 0.1e-6, 0.0]), os.path.join(folder, offset.TABLE))
            result = subprocess.run([sys.executable, "-m", "vicsa.offset", "--dir", folder], cwd=ROOT,
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            lines = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(lines["residual_ua"]), 0.3, delta=0.02)
            self.assertEqual(lines["trim_code_1"], str(0b10000))


if __name__ == "__main__":
    unittest.main()
