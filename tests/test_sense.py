"""Trip-point search of the sense bench"""

import unittest

from vicsa import sense
from vicsa.waves import WaveError


def fake_amplifiers(offsets, gain=1.02):
    """Amplifiers that decide 1 while the injected current is below their
    offset; the meter reads the level times a mirror gain."""

    def simulate(levels):
        results = []
        for offset, amplifier_levels in zip(offsets, levels):
            decisions = [1 if level * gain < offset else 0 for level in amplifier_levels]
            currents = [level * gain for level in amplifier_levels]
            results.append((decisions, currents))
        return results

    return simulate


class NarrowTest(unittest.TestCase):

    def test_first_flip(self):
        print("the bracket closes on the first flip")
        bracket, trip = sense.narrow([0, 1, 2, 3], [1, 1, 0, 0], [0.0, 1.1, 2.1, 3.0])
        self.assertEqual((bracket.low, bracket.high), (1, 2))
        self.assertAlmostEqual(trip, 1.6)

    def test_flip_outside_levels(self):
        print("a flip outside the levels fails")
        with self.assertRaises(WaveError):
            sense.narrow([0, 1, 2], [1, 1, 1], [0, 1, 2])
        with self.assertRaises(WaveError):
            sense.narrow([0, 1, 2], [0, 0, 0], [0, 1, 2])

    def test_undecided_output_fails(self):
        print("an output between logic levels fails")
        with self.assertRaises(WaveError):
            sense.narrow([0, 1, 2], [1, None, 0], [0, 1, 2])


class SearchTest(unittest.TestCase):

    def test_known_offsets(self):
        print("four offsets found within the tolerance, in either order")
        for offsets in ([3.3e-6, -0.7e-6, 0.05e-6, -9.1e-6], [-9.1e-6, 0.05e-6, -0.7e-6, 3.3e-6]):
            brackets = [sense.Bracket(-12e-6, 12e-6) for _ in offsets]
            trips = sense.search(fake_amplifiers(offsets), brackets, sense.RESIDUAL)
            for offset, trip in zip(offsets, trips):
                self.assertAlmostEqual(trip, offset, delta=sense.RESIDUAL.tolerance)

    def test_sign_of_offset(self):
        print("a positive and a negative offset keep their signs")
        trips = sense.search(fake_amplifiers([0.4e-6, -0.4e-6]),
                             [sense.Bracket(-3e-6, 3e-6), sense.Bracket(-3e-6, 3e-6)], sense.RESIDUAL)
        self.assertGreater(trips[0], 0.3e-6)
        self.assertLess(trips[1], -0.3e-6)

    def test_amplifier_left_out(self):
        print("an amplifier without a bracket is not searched")
        trips = sense.search(fake_amplifiers([20e-6, 50e-6]), [sense.Bracket(0, 100e-6), None], sense.MARGIN)
        self.assertAlmostEqual(trips[0], 20e-6, delta=sense.MARGIN.tolerance)
        self.assertIsNone(trips[1])

    def test_offset_out_of_range(self):
        print("an offset beyond the first bracket fails")
        with self.assertRaises(WaveError):
            sense.search(fake_amplifiers([20e-6]), [sense.Bracket(-3e-6, 3e-6)], sense.RESIDUAL)


class StimulusTest(unittest.TestCase):

    def test_staircase(self):
        print("the staircase holds each level for one cycle")
        text = sense.staircase([1e-6, 2e-6, 3e-6], 30e-9)
        values = [float(field) for field in text.split()]
        times, levels = values[0::2], values[1::2]
        self.assertEqual(levels[0], 1e-6)
        self.assertEqual(times, sorted(times))
        change = 30e-9 + sense.PERIOD - sense.LEVEL_CHANGE_BEFORE_EDGE
        index = min(range(len(times)), key=lambda position: abs(times[position] - change))
        self.assertAlmostEqual(times[index], change, delta=1e-15)
        self.assertEqual(levels[index], 2e-6)
        self.assertEqual(levels[index - 1], 1e-6)

    def test_sources_split_sign(self):
        print("a negative level is drawn from DLB")
        lines = sense.source_lines([[-2e-6], [1e-6], [0.0], [0.0]], [0b10011, 0, 0, 0])
        text = "\\n".join(lines)
        self.assertIn("irefb0 0 refb0 pwl(0.000000e+00 2.000000e-06 ", text)
        self.assertIn("iref0 0 ref0 pwl(0.000000e+00 0.000000e+00 ", text)
        self.assertIn("vforce0_4 f0_4 0 {vdd*1}", text)
        self.assertIn("vforce0_2 f0_2 0 {vdd*0}", text)


if __name__ == "__main__":
    unittest.main()
