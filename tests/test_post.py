"""Core bench figures"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from tests.synthetic import core_table, write_table
from vicsa import pattern, post
from vicsa.waves import WaveError


class MacroTest(unittest.TestCase):

    def setUp(self):
        self.accesses = pattern.macro_accesses()

    def test_clean_pattern(self):
        print("a clean macro pattern reads 144 bits with none wrong")
        table = core_table(self.accesses)
        self.assertEqual(post.count_bits(table, self.accesses), (144, 0))

    def test_one_wrong_bit(self):
        print("one flipped bit is counted once, in either bit position")
        for flip in [(3, 0), (17, 3)]:
            table = core_table(self.accesses, flip=flip)
            self.assertEqual(post.count_bits(table, self.accesses), (144, 1))

    def test_late_output_is_wrong(self):
        print("an output that settles after the sampling point is counted wrong")
        late = pattern.PERIOD_NS * 1e-9 + 1e-9
        table = core_table(self.accesses, delays={2: late})
        changes = 0
        previous = None
        for _, data in pattern.expected_reads(self.accesses):
            bit = (data >> 2) & 1
            changes += previous is not None and bit != previous
            previous = bit
        read, wrong = post.count_bits(table, self.accesses)
        self.assertEqual(wrong, changes)
        self.assertGreater(wrong, 0)

    def test_calibration_cycles(self):
        print("calibration cycles count the edges up to READY")
        for edge, cycles in [(22, 21), (12, 11)]:
            table = core_table(self.accesses, ready_edge=edge)
            self.assertEqual(post.calibration_cycles(table), cycles)

    def test_ready_never_rises(self):
        print("a READY that never rises gives no figure")
        table = core_table(self.accesses)
        table["v(ready)"] = table["v(ready)"] * 0
        with self.assertRaises(WaveError):
            post.calibration_cycles(table)

    def test_read_energy_counts_read_cycles_only(self):
        print("read energy comes from read cycles alone")
        reads = [pattern.edge_ns(index) * 1e-9 for index, _ in pattern.expected_reads(self.accesses)]

        def current(time):
            level = 10e-6 + 0 * time
            for start in reads:
                window = (time >= start) & (time < start + pattern.PERIOD_NS * 1e-9)
                level[window] = 100e-6
            return level

        table = core_table(self.accesses, supply=1.8, current=current)
        energy = post.read_energy(table, self.accesses)
        self.assertAlmostEqual(energy * 1e12, 1.8 * 100e-6 * 20e-9 * 1e12, delta=0.05)


class AccessTest(unittest.TestCase):

    def setUp(self):
        self.accesses = pattern.access_accesses()

    def test_worst_bit(self):
        print("access time takes the slowest bit, whichever it is")
        for delays, worst in [({0: 3e-9, 3: 7e-9}, 7e-9), ({0: 7e-9, 3: 3e-9}, 7e-9),
                              ({1: 2.5e-9, 2: 4e-9}, 5e-9)]:
            table = core_table(self.accesses, delays=delays)
            self.assertAlmostEqual(post.access_time(table, self.accesses, 15), worst, delta=0.05e-9)

    def test_output_that_never_moves(self):
        print("an output stuck through a read gives no figure")
        table = core_table(self.accesses)
        table["v(q1)"] = table["v(q1)"] * 0
        with self.assertRaises(WaveError):
            post.access_time(table, self.accesses, 15)


class StandbyTest(unittest.TestCase):

    def test_mean_current(self):
        print("standby current is the mean over its window")
        accesses = pattern.standby_accesses()
        stop = pattern.edge_ns(pattern.last_edge(accesses)) * 1e-9

        def current(time):
            return 1e-6 + 400e-9 * (time > stop + 50e-9)

        table = core_table(accesses, current=current)
        self.assertAlmostEqual(post.standby_current(table, accesses), 1.4e-6, delta=1e-9)


class CommandTest(unittest.TestCase):

    def run_post(self, bench, table):
        directory = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, directory)
        if table is not None:
            write_table(table, os.path.join(directory, f"{bench}.txt"))
        return subprocess.run([sys.executable, "-m", "vicsa.post", bench, "--dir", directory],
                              capture_output=True, text=True)

    def test_prints_figures(self):
        print("the post command prints the access figure")
        accesses = pattern.access_accesses()
        result = self.run_post("access", core_table(accesses, delays={1: 6e-9}))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("t_access_ns = 6.0", result.stdout)

    def test_missing_table_fails(self):
        print("a missing table fails the post command")
        result = self.run_post("macro", None)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("bits_wrong", result.stdout)


if __name__ == "__main__":
    unittest.main()
