"""Searches and edge replay of the sense bench"""

import os
import tempfile
import unittest

import numpy as np

from vicsa import sense
from vicsa.waves import WaveError


def amplifier(offset, gain=1.02):
    """An amplifier that decides 1 while the drawn current is below its
    offset; its meter reads the level times a mirror gain."""

    def decide(level):
        current = level * gain
        return (1 if current < offset else 0), current

    return decide


class BracketSearchTest(unittest.TestCase):

    def test_known_offsets(self):
        print("offsets of either sign are found within the resolution")
        for offset in (3.3e-6, -0.7e-6, 0.05e-6, -9.1e-6):
            trip = sense.bracket_search(amplifier(offset), 0.0, 0.4e-6, 0.02e-6, 100e-6)
            self.assertAlmostEqual(trip, offset, delta=0.03e-6)

    def test_unequal_offsets_in_both_orders(self):
        print("a larger offset gives a larger trip, whichever is searched first")
        for first, second in ((0.4e-6, 2.0e-6), (2.0e-6, 0.4e-6)):
            trips = [sense.bracket_search(amplifier(offset), 0.0, 0.4e-6, 0.02e-6, 100e-6)
                     for offset in (first, second)]
            self.assertEqual(trips[0] < trips[1], first < second)

    def test_factor_of_two(self):
        print("the trip follows the meter, so a mirror gain of 2 halves the set level")
        decide = amplifier(4e-6, gain=2.0)
        trip = sense.bracket_search(decide, 0.0, 0.4e-6, 0.01e-6, 100e-6)
        self.assertAlmostEqual(trip, 4e-6, delta=0.03e-6)

    def test_guess_on_either_side(self):
        print("a guess above or below the flip finds the same trip")
        above = sense.bracket_search(amplifier(1.5e-6), 5e-6, 0.4e-6, 0.02e-6, 100e-6)
        below = sense.bracket_search(amplifier(1.5e-6), -5e-6, 0.4e-6, 0.02e-6, 100e-6)
        self.assertAlmostEqual(above, 1.5e-6, delta=0.03e-6)
        self.assertAlmostEqual(below, 1.5e-6, delta=0.03e-6)

    def test_flip_outside_limit(self):
        print("a flip beyond the limit fails, on either side")
        with self.assertRaises(WaveError):
            sense.bracket_search(amplifier(200e-6), 0.0, 0.4e-6, 0.02e-6, 100e-6)
        with self.assertRaises(WaveError):
            sense.bracket_search(amplifier(-200e-6), 0.0, 0.4e-6, 0.02e-6, 100e-6)

    def test_undecided_output_fails(self):
        print("an output between logic levels fails")
        with self.assertRaises(WaveError):
            sense.bracket_search(lambda level: (None, level), 0.0, 0.4e-6, 0.02e-6, 100e-6)

    def test_metastable_inside_bracket(self):
        print("an undecided read between a 1 and a 0 is taken as the trip")

        undecided = []

        def decide(level):
            current = level * 1.02
            if abs(current - 2.0e-6) < 0.05e-6:
                undecided.append(current)
                return None, current
            return (1 if current < 2.0e-6 else 0), current

        trip = sense.bracket_search(decide, 0.0, 0.4e-6, 0.01e-6, 100e-6)
        self.assertEqual(undecided, [trip])
        self.assertAlmostEqual(trip, 2.0e-6, delta=0.05e-6)

    def test_metastable_while_bracketing_fails(self):
        print("an undecided read before a 1 and a 0 are both found fails")

        def decide(level):
            current = level * 1.02
            if level == 0.4e-6:
                return None, current
            return (1 if current < 3e-6 else 0), current

        with self.assertRaises(WaveError):
            sense.bracket_search(decide, 0.0, 0.4e-6, 0.01e-6, 100e-6)

    def test_bad_steps(self):
        print("a step, resolution or limit that is not positive is refused")
        with self.assertRaises(ValueError):
            sense.bracket_search(amplifier(0), 0.0, 0.0, 0.02e-6, 100e-6)
        with self.assertRaises(ValueError):
            sense.bracket_search(amplifier(0), 0.0, 0.4e-6, 0.0, 100e-6)
        with self.assertRaises(ValueError):
            sense.bracket_search(amplifier(0), 0.0, 0.4e-6, 0.02e-6, -1.0)


def trimmed_amplifier(offset, lsb, half=0.5):
    """Decision at code (sign, magnitude) with CAL high: the trim moves the
    offset by magnitude LSBs against the sign's side."""

    def decide_at(code):
        sign = code >> 4
        magnitude = code & 0xF
        shift = magnitude * lsb * (-1 if sign else 1)
        return 1 if 0 < offset + shift else 0

    return decide_at


class FollowLogicTest(unittest.TestCase):

    def test_cases_of_the_logic_test(self):
        print("offsets of 0.95, 5.9, 6.1 and m + 0.9 LSB give the logic test's codes, both signs")
        for offset, magnitude in ((0.95, 0), (5.9, 5), (6.1, 6), (3.9, 3), (12.9, 12)):
            code = sense.follow_logic(trimmed_amplifier(offset, 1.0))
            self.assertEqual(code, sense.trim_code(1, magnitude), f"+{offset} LSB")
            code = sense.follow_logic(trimmed_amplifier(-offset, 1.0))
            self.assertEqual(code, sense.trim_code(0, magnitude), f"-{offset} LSB")

    def test_full_scale(self):
        print("an offset beyond full scale keeps every bit")
        self.assertEqual(sense.follow_logic(trimmed_amplifier(40.0, 1.0)), sense.trim_code(1, 15))

    def test_undecided(self):
        print("an undecided read fails")
        with self.assertRaises(WaveError):
            sense.follow_logic(lambda code: None)


def pulse_wave(start, stop, ramp, idle_high=False, supply=1.8, edge=10e-9):
    """A control pulse after a clock edge, sampled every 5 ps."""
    time = np.arange(0, 40e-9, 5e-12)
    rise = np.clip((time - (edge + start - ramp / 2)) / ramp, 0, 1)
    fall = np.clip((time - (edge + stop - ramp / 2)) / ramp, 0, 1)
    value = supply * (rise - fall)
    if idle_high:
        value = supply - value
    return time, value


class EdgesTest(unittest.TestCase):

    def test_known_pulse(self):
        print("a pulse's crossings and ramps are read back")
        time, value = pulse_wave(1.5e-9, 3.5e-9, 200e-12)
        edges = sense.control_edges(time, value, 1.8, 0, 10e-9, 20e-9)
        self.assertAlmostEqual(edges.start, 1.5e-9, delta=10e-12)
        self.assertAlmostEqual(edges.stop, 3.5e-9, delta=10e-12)
        self.assertAlmostEqual(edges.lead, 200e-12, delta=10e-12)
        self.assertAlmostEqual(edges.trail, 200e-12, delta=10e-12)
        v1, v2, delay, lead, trail, width, period = edges.pulse(sense.FIRST_EDGE)
        self.assertEqual((v1, v2), (0.0, 1.8))
        self.assertAlmostEqual(delay, sense.FIRST_EDGE + 1.4e-9, delta=10e-12)
        self.assertAlmostEqual(width, 1.8e-9, delta=20e-12)

    def test_active_low(self):
        print("an active-low control falls first and keeps its order of edges")
        time, value = pulse_wave(1.0e-9, 2.0e-9, 100e-12, idle_high=True)
        edges = sense.control_edges(time, value, 1.8, 1, 10e-9, 20e-9)
        self.assertLess(edges.start, edges.stop)
        self.assertAlmostEqual(edges.start, 1.0e-9, delta=10e-12)
        self.assertEqual(edges.pulse(sense.FIRST_EDGE)[:2], [1.8, 0.0])

    def test_quiet_control(self):
        print("a control that stays idle replays as a constant")
        time = np.arange(0, 40e-9, 5e-12)
        edges = sense.control_edges(time, np.zeros_like(time), 1.8, 0, 10e-9, 20e-9)
        self.assertIsNone(edges.start)
        self.assertEqual(edges.pulse(sense.FIRST_EDGE)[:2], [0.0, 0.0])

    def test_stuck_control_fails(self):
        print("a control stuck away from its idle level fails")
        time = np.arange(0, 40e-9, 5e-12)
        with self.assertRaises(WaveError):
            sense.control_edges(time, np.full_like(time, 1.8), 1.8, 0, 10e-9, 20e-9)

    def test_pulse_without_return_fails(self):
        print("a pulse that does not return within the cycle fails")
        time, value = pulse_wave(1.0e-9, 30e-9, 100e-12)
        with self.assertRaises(WaveError):
            sense.control_edges(time, value, 1.8, 0, 10e-9, 20e-9)


def comparator_waves(split_at, strobe_falls, enable_falls, supply=1.3, winner="left"):
    """Times from the strobe's rise, every 5 ps: both outputs precharged
    high, one falling linearly from split_at - 0.5 ns to reach the supply's
    half at split_at, and the strobe and SEN falling at their own times."""
    time = np.arange(-1e-9, 5e-9, 5e-12)
    falling = np.clip(supply - (time - (split_at - 0.5e-9)) / 0.5e-9 * supply / 2, 0, supply)
    steady = np.full_like(time, supply)
    left, right = (falling, steady) if winner == "left" else (steady, falling)
    strobe = np.where(time < strobe_falls, supply, 0.0) * (time > 0)
    enable = np.where(time < enable_falls, supply, 0.0)
    return time, left, right, strobe, enable


class ResolveTest(unittest.TestCase):

    def test_known_split_and_window(self):
        print("a split at 1.2 ns in a 2.0 ns window is read back")
        decided, closed = sense.resolve_times(*comparator_waves(1.2e-9, 2.0e-9, 2.1e-9), 1.3, 4e-9)
        self.assertAlmostEqual(decided, 1.2e-9, delta=0.01e-9)
        self.assertAlmostEqual(closed, 2.0e-9, delta=0.01e-9)

    def test_either_side_wins(self):
        print("the split is the same whichever output falls")
        for winner in ("left", "right"):
            decided, _ = sense.resolve_times(*comparator_waves(0.8e-9, 2.0e-9, 2.0e-9, winner=winner), 1.3, 4e-9)
            self.assertAlmostEqual(decided, 0.8e-9, delta=0.01e-9)

    def test_first_of_strobe_and_enable(self):
        print("the window ends at whichever of the strobe and SEN falls first, in both orders")
        for strobe_falls, enable_falls in ((1.6e-9, 2.4e-9), (2.4e-9, 1.6e-9)):
            _, closed = sense.resolve_times(*comparator_waves(1.0e-9, strobe_falls, enable_falls), 1.3, 4e-9)
            self.assertAlmostEqual(closed, 1.6e-9, delta=0.01e-9)

    def test_half_the_supply(self):
        print("outputs 0.4 of the supply apart have not decided, so the stop is the bound")
        time, left, right, strobe, enable = comparator_waves(1.0e-9, 2.0e-9, 2.0e-9)
        left = np.maximum(left, 1.3 * 0.6)
        decided, _ = sense.resolve_times(time, left, right, strobe, enable, 1.3, 4e-9)
        self.assertEqual(decided, 4e-9)

    def test_no_falling_edge_fails(self):
        print("a strobe and SEN that never fall fail")
        time, left, right, strobe, enable = comparator_waves(1.0e-9, 9e-9, 9e-9)
        with self.assertRaises(WaveError):
            sense.resolve_times(time, left, right, strobe, enable, 1.3, 4e-9)


class StubBench:
    """Reads with set decision times: each read's current picks its times."""

    def __init__(self, times):
        self.times = times
        self.resolve = None
        self.levels = []

    def read(self, mode, edges, code, level):
        self.levels.append(level)
        self.resolve = self.times[level > 0]
        return (0 if level > 0 else 1), level


class ResolveMarginTest(unittest.TestCase):

    def test_worst_side_in_both_orders(self):
        print("the read with less time left is taken, whichever side it is on")
        for above, below in (((1.9e-9, 2.0e-9), (1.0e-9, 2.0e-9)), ((1.0e-9, 2.0e-9), (1.9e-9, 2.0e-9))):
            bench = StubBench({True: above, False: below})
            spare, decided, closed = sense.resolve_margin(bench, sense.RESIDUAL, {}, 0, 0.5e-6)
            self.assertAlmostEqual(spare, 0.1e-9)
            self.assertAlmostEqual(decided, 1.9e-9)
            self.assertEqual(sorted(bench.levels), [-0.5e-6, 1.5e-6])


class CrossTest(unittest.TestCase):

    def test_far_end(self):
        print("the far end of a range is the one away from the value")
        self.assertEqual(sense.far_end(0.0, sense.TEMPERATURES), 85.0)
        self.assertEqual(sense.far_end(85.0, sense.TEMPERATURES), 0.0)
        self.assertEqual(sense.far_end(27.0, sense.TEMPERATURES), 85.0)
        self.assertEqual(sense.far_end(1.8, sense.SUPPLIES), 1.3)
        self.assertEqual(sense.far_end(1.3, sense.SUPPLIES), 1.95)

    def test_worst_in_both_orders(self):
        print("the worst residual is the larger magnitude, in either order and sign")
        self.assertEqual(sense.worst([0.3, -1.2]), 1.2)
        self.assertEqual(sense.worst([-1.2, 0.3]), 1.2)
        with self.assertRaises(ValueError):
            sense.worst([])

    def test_header_temperature(self):
        print("the corner's temperature is read from .temp, and a header without it fails")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "header.spice")
            with open(path, "w") as handle:
                handle.write("* tt\n.option seed=1\n.temp 85\n.param vdd=1.3\n")
            self.assertEqual(sense.header_temperature(path), 85.0)
            with open(path, "w") as handle:
                handle.write("* tt\n.param vdd=1.3\n")
            with self.assertRaises(WaveError):
                sense.header_temperature(path)


class DrawnSliceTest(unittest.TestCase):

    def bench(self, folder, netlist_text):
        header = os.path.join(folder, "header.spice")
        netlist = os.path.join(folder, "cells.spice")
        with open(header, "w") as handle:
            handle.write("* tt\n.temp 27\n")
        with open(netlist, "w") as handle:
            handle.write(netlist_text)
        return sense.Bench(os.path.join(os.path.dirname(__file__), ".."), folder, header, netlist, 1.8)

    def test_schematic_slice_keeps_the_levels(self):
        print("with no drawn slice in the netlist, the bench includes the slice and column levels")
        with tempfile.TemporaryDirectory() as folder:
            bench = self.bench(folder, ".subckt vicsa_sa DL DLB\n.ends\n")
            lines = bench.includes()
            self.assertTrue(any(line.endswith("spice/vicsa_slice.sp") for line in lines))
            self.assertTrue(any(line.endswith("benches/include/vicsa_sense.sp") for line in lines))

    def test_drawn_slice_replaces_the_levels_and_flattens_probes(self):
        print("with the drawn slice, its levels are left out and inner probes use flat names")
        with tempfile.TemporaryDirectory() as folder:
            bench = self.bench(folder, ".SUBCKT vicsa_slice WL0 DL\nX0 xcolumn_xcell15_q WL0 DL DL nfet\n.ends\n")
            lines = bench.includes()
            self.assertFalse(any(line.endswith("spice/vicsa_slice.sp") for line in lines))
            self.assertFalse(any(line.endswith("spice/vicsa_column.sp") for line in lines))
            copy = os.path.join(folder, "vicsa_sense.sp")
            self.assertIn(f".include {copy}", lines)
            with open(copy) as handle:
                text = handle.read()
            self.assertIn("v(xslice0.xcolumn_xcell15_q)", text)
            self.assertNotIn("xslice0.xcolumn.xcell15", text)


if __name__ == "__main__":
    unittest.main()
