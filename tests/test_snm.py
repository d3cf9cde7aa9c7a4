"""Read SNM measurement"""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from vicsa import snm
from vicsa.waves import WaveError


def inverter(start, stop, points=521):
    """Input and output of a 0 to 1 V inverter, linear between start and stop."""
    swept = np.linspace(0.0, 1.0, points)
    output = np.clip(1.0 - (swept - start) / (stop - start), 0.0, 1.0)
    return swept, output


def write_sweep(path, swept, output, forced):
    q, qb = (swept, output) if forced == "q" else (output, swept)
    with open(path, "w") as handle:
        handle.write(" v-sweep q qb\n")
        for row in zip(swept, q, qb):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


class ButterflyTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, right, left):
        """Write the sweep with Q forced (right inverter) and with QB forced (left)."""
        write_sweep(os.path.join(self.folder.name, snm.FORCED_Q), *right, "q")
        write_sweep(os.path.join(self.folder.name, snm.FORCED_QB), *left, "qb")

    def test_symmetric_cell(self):
        print("two inverters switching from 0.3 to 0.7 V leave a 300 mV square")
        self.write(inverter(0.3, 0.7), inverter(0.3, 0.7))
        zero, one = snm.from_folder(self.folder.name)
        self.assertAlmostEqual(zero, 0.300, delta=5e-4)
        self.assertAlmostEqual(one, 0.300, delta=5e-4)

    def test_lopsided_cell(self):
        # Worked by hand: with QB = f(Q) switching from 0.3 to 0.7 V and Q = g(QB)
        # from 0.1 to 0.5 V, the lobe around Q low holds a square of 5/14 V and
        # the one around Q high 11/70 V.
        print("a lopsided cell reports its smaller lobe, 157 mV")
        self.write(inverter(0.3, 0.7), inverter(0.1, 0.5))
        zero, one = snm.from_folder(self.folder.name)
        self.assertAlmostEqual(zero, 5 / 14, delta=5e-4)
        self.assertAlmostEqual(one, 11 / 70, delta=5e-4)

    def test_lopsided_cell_mirrored(self):
        print("the same cell with its halves swapped gives the same 157 mV")
        self.write(inverter(0.1, 0.5), inverter(0.3, 0.7))
        zero, one = snm.from_folder(self.folder.name)
        self.assertAlmostEqual(zero, 11 / 70, delta=5e-4)
        self.assertAlmostEqual(one, 5 / 14, delta=5e-4)
        self.assertAlmostEqual(min(zero, one), 11 / 70, delta=5e-4)

    def test_closed_lobe(self):
        print("a half cell that never pulls below 0.6 V closes the lobe around Q high")
        swept, output = inverter(0.3, 0.7)
        self.write((swept, 0.6 + 0.4 * output), inverter(0.3, 0.7))
        zero, one = snm.from_folder(self.folder.name)
        self.assertGreater(zero, 0.1)
        self.assertLessEqual(one, 0.0)

    def test_missing_table(self):
        print("a missing sweep fails")
        write_sweep(os.path.join(self.folder.name, snm.FORCED_Q), *inverter(0.3, 0.7), "q")
        with self.assertRaises(WaveError):
            snm.from_folder(self.folder.name)

    def test_garbled_table(self):
        print("a table cut off in the middle of a row fails")
        self.write(inverter(0.3, 0.7), inverter(0.3, 0.7))
        path = os.path.join(self.folder.name, snm.FORCED_QB)
        with open(path, "a") as handle:
            handle.write("1.0e+00 5.0e-01\n")
        with self.assertRaises(WaveError):
            snm.from_folder(self.folder.name)

    def test_wrong_node_forced(self):
        print("a sweep whose forced node falls is refused")
        swept, output = inverter(0.3, 0.7)
        write_sweep(os.path.join(self.folder.name, snm.FORCED_Q), output, swept, "q")
        write_sweep(os.path.join(self.folder.name, snm.FORCED_QB), swept, output, "qb")
        with self.assertRaises(WaveError):
            snm.from_folder(self.folder.name)

    def test_command_line(self):
        print("python3 -m vicsa.snm prints the figure, and exits non-zero without tables")
        self.write(inverter(0.3, 0.7), inverter(0.1, 0.5))
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        done = subprocess.run([sys.executable, "-m", "vicsa.snm", self.folder.name],
                              cwd=root, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("read_snm_mv = 157.1", done.stdout)
        empty = tempfile.TemporaryDirectory()
        self.addCleanup(empty.cleanup)
        done = subprocess.run([sys.executable, "-m", "vicsa.snm", empty.name],
                              cwd=root, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("read_snm_mv", done.stdout)


if __name__ == "__main__":
    unittest.main()
