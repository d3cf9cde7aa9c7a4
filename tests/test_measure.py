"""Waveform measurements"""

import os
import tempfile
import unittest

import numpy as np

from vicsa.measure import crossings, first_crossing, integral, logic_level, sample_mean, value_at
from vicsa.waves import WaveError, column, read_table


class CrossingTest(unittest.TestCase):

    def test_ramp_crosses_once_each_way(self):
        print("crossings of a triangle")
        time = np.linspace(0.0, 4.0, 401)
        value = np.interp(time, [0, 2, 4], [0, 2, 0])
        self.assertAlmostEqual(crossings(time, value, 0.5, +1)[0], 0.5, places=6)
        self.assertAlmostEqual(crossings(time, value, 0.5, -1)[0], 3.5, places=6)
        self.assertEqual(len(crossings(time, value, 3.0, +1)), 0)

    def test_first_crossing_in_window(self):
        print("first crossing inside a window")
        time = np.linspace(0.0, 10.0, 1001)
        value = np.sin(2 * np.pi * time / 4)
        self.assertAlmostEqual(first_crossing(time, value, 0.0, +1, 1.0, 10.0), 4.0, places=3)
        self.assertAlmostEqual(first_crossing(time, value, 0.0, -1, 1.0, 10.0), 2.0, places=3)
        with self.assertRaises(WaveError):
            first_crossing(time, value, 2.0, +1, 0.0, 10.0)


class IntegralTest(unittest.TestCase):

    def test_constant_and_ramp(self):
        print("integrals over windows between samples")
        time = np.linspace(0.0, 10.0, 11)
        self.assertAlmostEqual(integral(time, np.full_like(time, 2.0), 1.5, 4.5), 6.0)
        self.assertAlmostEqual(integral(time, time, 0.0, 4.0), 8.0)
        with self.assertRaises(WaveError):
            integral(time, time, -1.0, 4.0)

    def test_sample_mean_of_ringing_current(self):
        print("a current that alternates point to point averages to its mean over whole steps")
        time = np.arange(0.0, 200.5, 1.0) + 0.643
        value = 17.0 + np.where(np.arange(len(time)) % 2 == 0, 48.0, -48.0)
        self.assertAlmostEqual(sample_mean(time, value, 50.0, 150.0), 17.0, places=9)
        self.assertAlmostEqual(sample_mean(time, value, 50.3, 149.2), 17.0, places=9)
        self.assertAlmostEqual(sample_mean(time, 2 * time, 10.0, 20.0), 10.643 + 19.643, places=9)
        with self.assertRaises(WaveError):
            sample_mean(time, value, 10.1, 11.5)
        with self.assertRaises(ValueError):
            sample_mean(time, value, 20.0, 10.0)

    def test_value_outside_span_fails(self):
        print("a value outside the span")
        time = np.linspace(0.0, 1.0, 3)
        self.assertAlmostEqual(value_at(time, time * 2, 0.25), 0.5)
        with self.assertRaises(WaveError):
            value_at(time, time, 1.5)


class LevelTest(unittest.TestCase):

    def test_levels(self):
        print("logic levels against the supply")
        self.assertEqual(logic_level(1.2, 1.3), 1)
        self.assertEqual(logic_level(0.1, 1.3), 0)
        self.assertIsNone(logic_level(0.65, 1.3))


class TableTest(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_good_table(self):
        print("a wrdata table")
        table = read_table(self.write(" time v(a)\n 0 1\n 1e-9 2\n"))
        self.assertEqual(list(table), ["time", "v(a)"])
        self.assertAlmostEqual(column(table, "v(a)")[1], 2.0)
        with self.assertRaises(WaveError):
            column(table, "v(b)")

    def test_bad_tables_fail(self):
        print("missing, empty and garbled tables")
        with self.assertRaises(WaveError):
            read_table("/nonexistent/table.txt")
        for text in ["", "time v(a)\n", "time v(a)\n0 1 2\n", "time v(a)\n0 x\n", "0 1\n1 2\n",
                     "time v(a)\n0 nan\n"]:
            with self.assertRaises(WaveError, msg=repr(text)):
                read_table(self.write(text))


if __name__ == "__main__":
    unittest.main()
