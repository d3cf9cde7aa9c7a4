"""Read-error model tests"""

import math
import os
import tempfile
import unittest

import numpy as np

from model.simulate import Search, mismatch_header, search_all, write_table
from vicsa.pipe import SimulationError
from model.vicsa_ber import (AMPLIFIER_TABLE, CELL_TABLE, NOISE_TABLE, Parameters, TableError,
                             error_probability, logic_code, logic_codes, main, monte_carlo, parameters,
                             read_margins, reported_probability, residual, residuals)
from vicsa.waves import WaveError

STEPS = [0.5, 1.0, 2.0, 4.0, 0.25]


def write_tables(directory, cells=None, raw=None):
    cells = np.linspace(17.0, 19.0, 200) if cells is None else cells
    raw = np.array([-1.5, -0.4, 0.3, 1.2, 2.0, -2.2]) if raw is None else raw
    write_table(os.path.join(directory, CELL_TABLE), ["cell_ua"], [[value] for value in cells])
    write_table(os.path.join(directory, AMPLIFIER_TABLE), ["raw_ua", "full_ua", "half_ua"],
                [[value, value + 15 * 0.45, value + 0.23] for value in raw])
    write_table(os.path.join(directory, NOISE_TABLE), ["calibration_ua", "read_ua"], [[0.02, 0.03]])


class SearchLogic(unittest.TestCase):

    def test_offset_beyond_full_scale_positive(self):
        print("logic: offset above full scale")
        code = logic_code(20.0, STEPS)
        self.assertEqual(code, 0b11111)
        self.assertAlmostEqual(residual(20.0, STEPS, code), 20.0 - 7.5 - 0.25)

    def test_offset_beyond_full_scale_negative(self):
        print("logic: offset below full scale")
        code = logic_code(-20.0, STEPS)
        self.assertEqual(code, 0b01111)
        self.assertAlmostEqual(residual(-20.0, STEPS, code), -20.0 + 7.5 + 0.25)

    def test_offset_on_a_code_boundary(self):
        print("logic: offset exactly on the boundary of code 2")
        # A trial that leaves exactly zero decides 0, so bit 1 is dropped
        code = logic_code(1.0, STEPS)
        self.assertEqual(code, 0b10001)
        self.assertAlmostEqual(residual(1.0, STEPS, code), 0.25)

    def test_small_negative_offset(self):
        print("logic: offset of -0.6 uA")
        code = logic_code(-0.6, STEPS)
        self.assertEqual(code, 0b00001)
        self.assertAlmostEqual(residual(-0.6, STEPS, code), 0.15)

    def test_arrays_follow_the_scalar_search(self):
        print("logic: array search against the scalar one")
        offsets = np.array([20.0, -20.0, 1.0, -0.6, 3.3, -5.1, 0.0])
        steps = np.tile(STEPS, (len(offsets), 1))
        codes = logic_codes(offsets, steps, lambda: np.zeros(len(offsets)))
        for offset, code in zip(offsets, codes):
            self.assertEqual(int(code), logic_code(offset, STEPS))
            self.assertAlmostEqual(residuals(np.array([offset]), np.array([STEPS]), np.array([code]))[0],
                                   residual(offset, STEPS, int(code)))

    def test_noise_reaches_every_decision(self):
        print("logic: decision noise flips the sign decision")
        calls = []

        def noise():
            calls.append(1)
            return -1.0 if len(calls) == 1 else 0.0

        self.assertEqual(logic_code(0.5, STEPS, noise) >> 4, 0)
        self.assertEqual(len(calls), 5)


class Probability(unittest.TestCase):

    def test_gaussian_margin(self):
        print("probability: Gaussian margin against 0.5 erfc(mean / (sigma sqrt 2))")
        rng = np.random.default_rng(7)
        count = 400_000
        for mean, sigma in ((2.0, 1.0), (1.0, 0.5), (3.0, 2.0)):
            margins = rng.normal(mean, sigma, count)
            expected = 0.5 * math.erfc(mean / (sigma * math.sqrt(2)))
            found, failures = error_probability(margins, np.zeros(count))
            error = math.sqrt(expected * (1 - expected) / count)
            self.assertLess(abs(found - expected), 4 * error, (mean, sigma, found, expected))
            self.assertEqual(failures, round(found * count))

    def test_noise_adds_to_the_margin(self):
        print("probability: read noise widens the margin")
        rng = np.random.default_rng(8)
        count = 400_000
        margins = np.full(count, 2.0)
        found, _ = error_probability(margins, rng.normal(0.0, 1.0, count))
        expected = 0.5 * math.erfc(2.0 / math.sqrt(2))
        self.assertLess(abs(found - expected), 4 * math.sqrt(expected / count))

    def test_offset_sign(self):
        print("probability: the residual's sign against the stored value")
        cells = np.array([10.0, 10.0])
        stored = np.array([0, 1])
        self.assertEqual(list(read_margins(cells, np.array([3.0, 3.0]), stored)), [7.0, 13.0])
        self.assertEqual(list(read_margins(cells, np.array([-3.0, -3.0]), stored)), [13.0, 7.0])
        rng = np.random.default_rng(9)
        count = 200_000
        cells = rng.normal(1.0, 0.5, count)
        zeros = np.zeros(count, dtype=int)
        positive, _ = error_probability(read_margins(cells, np.full(count, 0.5), zeros), np.zeros(count))
        negative, _ = error_probability(read_margins(cells, np.full(count, -0.5), zeros), np.zeros(count))
        self.assertAlmostEqual(positive, 0.5 * math.erfc(1.0 / math.sqrt(2)), delta=0.004)
        self.assertAlmostEqual(negative, 0.5 * math.erfc(3.0 / math.sqrt(2)), delta=0.0005)

    def test_bound_without_failures(self):
        print("probability: bound where no draw fails")
        self.assertEqual(reported_probability(0.0, 0, 10_000_000), (3e-7, True))
        self.assertEqual(reported_probability(2e-6, 20, 10_000_000), (2e-6, False))

    def test_margin_spread(self):
        print("probability: margin sigma of a wide cell spread")
        figures = Parameters((18.0, 0.6), (0.0, 1.5), (0.46, 0.0), (0.23, 0.0), 0.0, 0.0)
        _, failures, mean, sigma, residual_sigma = monte_carlo(figures, 200_000, chunk=50_000)
        self.assertEqual(failures, 0)
        # The residual spreads about evenly over one LSB around zero
        self.assertAlmostEqual(residual_sigma, 0.46 / math.sqrt(12), delta=0.02)
        self.assertAlmostEqual(sigma, math.hypot(0.6, 0.46 / math.sqrt(12)), delta=0.02)
        self.assertAlmostEqual(mean, 18.0, delta=0.02)


class Tables(unittest.TestCase):

    def test_tables_read(self):
        print("tables: a complete set")
        with tempfile.TemporaryDirectory() as directory:
            write_tables(directory)
            figures = parameters(directory)
            self.assertAlmostEqual(figures.cell[0], 18.0)
            self.assertAlmostEqual(figures.lsb[0], 0.45)
            self.assertAlmostEqual(figures.half[0], 0.23)
            self.assertEqual(main(["--tables", directory, "--samples", "20000"]), 0)

    def test_missing_table(self):
        print("tables: a missing noise table")
        with tempfile.TemporaryDirectory() as directory:
            write_tables(directory)
            os.remove(os.path.join(directory, NOISE_TABLE))
            with self.assertRaises(TableError):
                parameters(directory)
            self.assertEqual(main(["--tables", directory, "--samples", "1000"]), 1)

    def test_garbled_table(self):
        print("tables: a garbled cell table")
        with tempfile.TemporaryDirectory() as directory:
            write_tables(directory)
            with open(os.path.join(directory, CELL_TABLE), "a") as handle:
                handle.write("18.1 nan-ish\n")
            with self.assertRaises(TableError):
                parameters(directory)
            self.assertEqual(main(["--tables", directory, "--samples", "1000"]), 1)

    def test_wrong_column(self):
        print("tables: an amplifier table without its half unit")
        with tempfile.TemporaryDirectory() as directory:
            write_tables(directory)
            write_table(os.path.join(directory, AMPLIFIER_TABLE), ["raw_ua", "full_ua"], [[0.1, 7.0], [0.2, 7.1]])
            with self.assertRaises(TableError):
                parameters(directory)

    def test_too_few_cells(self):
        print("tables: one cell only")
        with tempfile.TemporaryDirectory() as directory:
            write_tables(directory, cells=[18.0])
            with self.assertRaises(TableError):
                parameters(directory)


class ParallelSearch(unittest.TestCase):

    def test_trips_either_side(self):
        print("search: trips above and below the guess, side by side")
        trips = [2.7e-6, -4.1e-6, 0.3e-6]
        reads = []

        def read(levels):
            reads.append(levels)
            return [1 if level < trip else 0 for level, trip in zip(levels, trips)], levels

        found = search_all(read, [Search(0.0, 1e-6, 0.05e-6) for _ in trips])
        for value, trip in zip(found, trips):
            self.assertLess(abs(value - trip), 0.05e-6)
        self.assertLess(len(reads), 15)

    def test_undecided_outside_a_bracket(self):
        print("search: an output that never decides")
        with self.assertRaises(WaveError):
            search_all(lambda levels: ([None] * len(levels), levels), [Search(0.0, 1e-6, 0.05e-6)])

    def test_no_flip(self):
        print("search: a decision that never flips")
        with self.assertRaises(WaveError):
            search_all(lambda levels: ([1] * len(levels), levels), [Search(0.0, 1e-6, 0.05e-6, limit=20e-6)])


class Headers(unittest.TestCase):

    def write_header(self, folder, option):
        path = os.path.join(folder, "header.spice")
        with open(path, "w") as handle:
            handle.write(f"* tt\n.param MC_MM_SWITCH=0\n{option}\n.temp 27\n")
        return path

    def option_line(self, path):
        with open(path) as handle:
            return next(line for line in handle if line.startswith(".option"))

    def test_each_amplifier_draws_its_own_seed(self):
        print("headers: amplifier 3 adds 3 to the seed, and 0 keeps it")
        with tempfile.TemporaryDirectory() as folder:
            header = self.write_header(folder, ".option seed=41 klu trtol=1")
            third = mismatch_header(header, folder, instance=3)
            first = mismatch_header(header, folder, instance=0)
            self.assertEqual(self.option_line(third).split(), [".option", "seed=44", "klu", "trtol=1"])
            self.assertEqual(self.option_line(first).split(), [".option", "seed=41", "klu", "trtol=1"])
            self.assertNotEqual(third, first)
            with open(third) as handle:
                self.assertEqual(handle.read().splitlines()[-1], ".param MC_MM_SWITCH=1")

    def test_noise_header_keeps_the_seed_and_drops_klu(self):
        print("headers: the noise deck's header has no klu and the corner's seed")
        with tempfile.TemporaryDirectory() as folder:
            header = self.write_header(folder, ".option seed=41 klu trtol=1")
            quiet = mismatch_header(header, folder, klu=False)
            self.assertEqual(self.option_line(quiet).split(), [".option", "seed=41", "trtol=1"])

    def test_header_without_seed_fails(self):
        print("headers: a header without a seed cannot give each amplifier its own")
        with tempfile.TemporaryDirectory() as folder:
            header = self.write_header(folder, ".option klu trtol=1")
            with self.assertRaises(SimulationError):
                mismatch_header(header, folder, instance=2)


if __name__ == "__main__":
    unittest.main()
