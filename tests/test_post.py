"""Core bench figures"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from tests.synthetic import core_table, recal_table, reset_table, write_table
from vicsa import pattern, post
from vicsa.waves import WaveError


class MacroTest(unittest.TestCase):

    def setUp(self):
        self.accesses = pattern.macro_accesses()

    def test_clean_pattern(self):
        print("a clean macro pattern reads 128 bits with none wrong")
        table = core_table(self.accesses)
        self.assertEqual(post.count_bits(table, self.accesses), (128, 0))

    def test_one_wrong_bit(self):
        print("one flipped bit is counted once, in either bit position")
        for flip in [(3, 0), (17, 3)]:
            table = core_table(self.accesses, flip=flip)
            self.assertEqual(post.count_bits(table, self.accesses), (128, 1))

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
        for edge, cycles in [(18, 18), (12, 12)]:
            table = core_table(self.accesses, ready_edge=edge)
            self.assertEqual(post.calibration_cycles(table), cycles)

    def test_ready_never_rises(self):
        print("a READY that never rises gives no figure")
        table = core_table(self.accesses)
        table["v(ready)"] = table["v(ready)"] * 0
        with self.assertRaises(WaveError):
            post.calibration_cycles(table)

    def test_ready_after_first_access(self):
        print("a READY that rises at or after the first access edge fails the bench")
        first = pattern.RESET_EDGES + pattern.CAL_EDGES
        post.check_ready_in_time(core_table(self.accesses, ready_edge=first - 1))
        for edge in (first, first + 2):
            with self.assertRaises(WaveError):
                post.check_ready_in_time(core_table(self.accesses, ready_edge=edge))

    def test_read_energy_by_domain(self):
        print("read energy comes from read cycles alone, domain by domain")
        reads = [pattern.edge_ns(index) * 1e-9 for index, _ in pattern.expected_reads(self.accesses)]

        def in_reads(amperes, elsewhere=0.0):
            def current(time):
                level = elsewhere + 0 * time
                for start in reads:
                    level[(time >= start) & (time < start + pattern.PERIOD_NS * 1e-9)] = amperes
                return level
            return current

        currents = {"bias": lambda time: 10e-6 + 0 * time, "amp": in_reads(100e-6),
                    "array": in_reads(40e-6, elsewhere=500e-6), "clock": in_reads(5e-6)}
        table = core_table(self.accesses, supply=1.8, currents=currents)
        energy = post.read_energy(table, self.accesses)
        cycle = 1.8 * 20e-9 * 1e12
        want = {"bias": 10e-6, "amp": 100e-6, "array": 40e-6, "decode": 0.0, "clock": 5e-6}
        for domain, amperes in want.items():
            self.assertAlmostEqual(energy[domain] * 1e12, amperes * cycle, delta=0.01)
        self.assertAlmostEqual(sum(energy.values()) * 1e12, 155e-6 * cycle, delta=0.02)

    def test_read_energy_sign(self):
        print("a source that takes current in gives negative energy")
        table = core_table(self.accesses, supply=1.8, currents={"decode": lambda time: -20e-6 + 0 * time})
        energy = post.read_energy(table, self.accesses)
        self.assertAlmostEqual(energy["decode"] * 1e12, -20e-6 * 1.8 * 20e-9 * 1e12, delta=0.002)

    def test_missing_domain(self):
        print("a table without one domain's source gives no energy")
        table = core_table(self.accesses)
        del table["i(vclock)"]
        with self.assertRaises(WaveError):
            post.read_energy(table, self.accesses)

    def bias_table(self, levels):
        """A table whose V(VBP) steps to levels[edge] at each clock edge."""
        def bias(time):
            value = np.full_like(time, 0.9)
            for edge, volts in sorted(levels.items()):
                value[time >= pattern.edge_ns(edge) * 1e-9] = volts
            return value
        return core_table(self.accesses, bias=bias)

    def test_bias_at_strobes(self):
        print("V(VBP) is read at the last five calibration strobes and after writes")
        after = [index for index, access, previous in self.after_writes()]
        first = pattern.RESET_EDGES + pattern.CAL_EDGES - 5
        levels = {edge: 0.7 for edge in range(0, first)}
        levels.update(dict(zip(range(first, first + 6), [0.900, 0.902, 0.899, 0.901, 0.903, 0.901])))
        levels.update({edge: 0.901 for edge in range(first + 6, pattern.last_edge(self.accesses) + 1)})
        levels[after[0]] = 0.905
        levels[after[0] + 1] = 0.901
        calibration, after_writes = post.strobe_bias(self.bias_table(levels), self.accesses)
        self.assertEqual([round(volts, 6) for _, volts in calibration], [0.9, 0.902, 0.899, 0.901, 0.903])
        self.assertAlmostEqual(calibration[0][0], pattern.edge_ns(first) * 1e-9 + 3e-9, delta=30e-12)
        self.assertEqual(len(after_writes), len(after))
        spread, shift = post.bias_figures(calibration, after_writes)
        self.assertAlmostEqual(spread * 1e3, 4.0, places=6)
        self.assertAlmostEqual(shift * 1e3, 4.0, places=6)

    def test_worst_shift_in_both_orders(self):
        print("the shift after writes keeps the larger one, with its sign, in either order")
        calibration = [(0.0, 1.000)] * 5
        for shifts, worst in [((0.003, -0.005), -0.005), ((-0.005, 0.003), -0.005),
                              ((0.005, -0.003), 0.005), ((-0.003, 0.005), 0.005)]:
            after = [(1.0, 1.0 + shift) for shift in shifts]
            self.assertAlmostEqual(post.bias_figures(calibration, after)[1], worst, places=9)

    def test_missing_strobe(self):
        print("a read without its strobe, or no bias trace, gives no figure")
        table = core_table(self.accesses)
        index = self.after_writes()[0][0]
        time = table["time"]
        edge = pattern.edge_ns(index) * 1e-9
        table[post.STROBE][(time > edge) & (time < edge + 10e-9)] = 0.0
        with self.assertRaises(WaveError):
            post.strobe_bias(table, self.accesses)
        table = core_table(self.accesses)
        del table[post.BIAS]
        with self.assertRaises(WaveError):
            post.strobe_bias(table, self.accesses)

    def after_writes(self):
        found, previous = [], None
        for index, access in pattern.schedule(self.accesses):
            if access.op == "read" and previous is not None and previous.op == "write":
                found.append((index, access, previous))
            previous = access
        return found


class AccessTest(unittest.TestCase):

    def setUp(self):
        self.accesses = pattern.access_accesses()

    def test_worst_bit(self):
        print("access time takes the slowest bit, whichever it is")
        for delays, worst in [({0: 3e-9, 3: 7e-9}, 7e-9), ({0: 7e-9, 3: 3e-9}, 7e-9),
                              ({1: 2.5e-9, 2: 4e-9}, 5e-9)]:
            table = core_table(self.accesses, delays=delays)
            self.assertAlmostEqual(post.access_time(table, self.accesses, 15), worst, delta=0.05e-9)

    def test_trim_codes(self):
        print("the trim codes are read bit by bit, T4 first, once READY is high")
        accesses = pattern.macro_accesses()
        for codes in [(0b00010, 0b10000, 0b01111, 0b11011), (0b11011, 0b01111, 0b10000, 0b00010)]:
            table = core_table(accesses, codes=codes)
            self.assertEqual(post.trim_codes(table, accesses), list(codes))

    def test_held_codes_before_ready(self):
        print("the access bench's first access comes before any READY, so it reads the held code 0")
        table = core_table(self.accesses)
        self.assertEqual(post.trim_codes(table, self.accesses), [0, 0, 0, 0])

    def test_trim_bit_between_levels(self):
        print("a trim bit between logic levels, or missing, gives no code")
        accesses = pattern.macro_accesses()
        table = core_table(accesses)
        table["v(t2_3)"] = table["v(t2_3)"] * 0 + 0.65
        with self.assertRaises(WaveError):
            post.trim_codes(table, accesses)
        table = core_table(accesses)
        del table["v(t0_0)"]
        with self.assertRaises(WaveError):
            post.trim_codes(table, accesses)

    def test_output_that_never_moves(self):
        print("an output stuck through a read gives no figure")
        table = core_table(self.accesses)
        table["v(q1)"] = table["v(q1)"] * 0
        with self.assertRaises(WaveError):
            post.access_time(table, self.accesses, 15)


class StandbyTest(unittest.TestCase):

    def test_mean_current(self):
        print("standby current is the mean over its window, domain by domain")
        accesses = pattern.standby_accesses()
        stop = pattern.edge_ns(pattern.last_edge(accesses)) * 1e-9
        start = stop + pattern.STANDBY_WINDOW_NS[0] * 1e-9

        def current(time):
            return 1e-6 + 400e-9 * (time > start) + 50e-6 * (time < start)

        table = core_table(accesses, currents={"bias": current, "array": lambda time: 30e-9 + 0 * time})
        standby = post.standby_current(table, accesses)
        self.assertAlmostEqual(standby["bias"], 1.4e-6, delta=1e-9)
        self.assertAlmostEqual(standby["array"], 30e-9, delta=1e-12)
        self.assertEqual(standby["amp"], 0.0)


class RecalTest(unittest.TestCase):

    def setUp(self):
        self.accesses = pattern.recal_accesses()

    def test_known_answer(self):
        print("a clean request reads 64 bits, its cycles and both sets of codes")
        for supplies in [(1.3, 1.95), (1.95, 1.3)]:
            table = recal_table(self.accesses, supplies=supplies)
            fall, rise, cycles = post.recalibration(table, self.accesses)
            self.assertEqual(cycles, pattern.RECAL_EDGES)
            # READY falls one edge after the edge that registers REQ
            self.assertAlmostEqual(rise - fall, (pattern.RECAL_EDGES - 1) * pattern.PERIOD_NS * 1e-9, delta=0.1e-9)
            self.assertEqual(post.recal_codes(table, self.accesses),
                             ([0b00010, 0b10000, 0b01111, 0b11011], [0b00011, 0b10001, 0b01110, 0b11010]))
            self.assertEqual(post.count_bits(table, self.accesses), (64, 0))
            self.assertEqual(post.calibration_cycles(table), pattern.CAL_EDGES)

    def test_wrong_bit_after_request(self):
        print("a bit read wrong after the request is counted")
        table = recal_table(self.accesses, flip=(5, 1))
        self.assertEqual(post.count_bits(table, self.accesses), (64, 1))

    def test_ready_late_or_stuck(self):
        print("a READY that returns too late, or never falls, gives no figure")
        post.recalibration(recal_table(self.accesses, ready_delay_edges=pattern.RECAL_EDGES), self.accesses)
        with self.assertRaises(WaveError):
            post.recalibration(recal_table(self.accesses, ready_delay_edges=pattern.RECAL_EDGES + 1),
                               self.accesses)
        with self.assertRaises(WaveError):
            post.recalibration(recal_table(self.accesses, ready_delay_edges=0), self.accesses)

    def test_missing_vectors(self):
        print("a table without READY or a trim bit gives no figure")
        table = recal_table(self.accesses)
        del table["v(ready)"]
        with self.assertRaises(WaveError):
            post.recalibration(table, self.accesses)
        table = recal_table(self.accesses)
        del table["v(t3_4)"]
        with self.assertRaises(WaveError):
            post.recal_codes(table, self.accesses)

    def test_needs_one_request(self):
        print("a pattern without exactly one request is refused")
        with self.assertRaises(ValueError):
            post.recalibration(recal_table(self.accesses), pattern.macro_accesses())


class ResetTest(unittest.TestCase):

    def test_known_answer(self):
        print("a clean reset reads 68 bits back after the logic's own search length, with both sets of codes")
        for interrupted in ("write", "read"):
            accesses = pattern.reset_accesses(interrupted)
            table = reset_table(accesses)
            fall, rise, cycles = post.reset_recovery(table, accesses)
            asserted, released = pattern.reset_window_ns(accesses)
            self.assertEqual(cycles, pattern.CAL_EDGES)
            self.assertAlmostEqual(fall, asserted * 1e-9, delta=0.3e-9)
            self.assertGreater(rise, released * 1e-9)
            interrupted_reads, after = post.reset_reads(accesses)
            self.assertEqual(len(interrupted_reads), int(interrupted == "read"))
            self.assertEqual(post.count_bits(table, accesses, after), (68, 0))
            cal, latched = post.cal_rises(table, accesses)
            self.assertAlmostEqual(cal, asserted * 1e-9, delta=0.3e-9)
            index, _ = post.reset_cycles(accesses)
            self.assertAlmostEqual(latched, (pattern.edge_ns(index) + 10.0) * 1e-9, delta=0.3e-9)

    def test_wrong_bits(self):
        print("a bit wrong after the search counts in the read-back, one in the interrupted read does not")
        accesses = pattern.reset_accesses("read")
        interrupted, after = post.reset_reads(accesses)
        reads = pattern.expected_reads(accesses)
        late = reads.index(after[3])
        table = reset_table(accesses, flip=(late, 2))
        self.assertEqual(post.count_bits(table, accesses, after), (68, 1))
        table = reset_table(accesses, flip=(reads.index(interrupted[0]), 0))
        self.assertEqual(post.count_bits(table, accesses, after), (68, 0))
        self.assertEqual(post.count_bits(table, accesses, interrupted), (4, 1))

    def test_ready_late_or_stuck(self):
        print("a READY that returns too late gives no figure")
        accesses = pattern.reset_accesses("write")
        with self.assertRaises(WaveError):
            post.reset_recovery(reset_table(accesses, ready_delay_edges=pattern.CAL_EDGES + 2), accesses)
        table = reset_table(accesses)
        table["v(ready)"][:] = 1.8
        with self.assertRaises(WaveError):
            post.reset_recovery(table, accesses)

    def test_write_enable_peak(self):
        print("the highest WE0 pulse inside the interrupted cycle counts, in either order, and none outside it")
        accesses = pattern.reset_accesses("write")
        asserted, _ = pattern.reset_window_ns(accesses)
        index, _ = post.reset_cycles(accesses)
        inside = [(asserted + 1.0) * 1e-9, (asserted + 5.0) * 1e-9]
        outside = [(asserted - 2.0) * 1e-9, (pattern.edge_ns(index + 1) + 1.0) * 1e-9]
        self.assertAlmostEqual(post.write_enable_peak(reset_table(accesses), accesses), 0.0)
        for first, second in [(0.4, 0.9), (0.9, 0.4)]:
            table = reset_table(accesses, glitches=[(inside[0], first), (inside[1], second)])
            self.assertAlmostEqual(post.write_enable_peak(table, accesses), 0.9)
        table = reset_table(accesses, glitches=[(moment, 1.8) for moment in outside])
        self.assertAlmostEqual(post.write_enable_peak(table, accesses), 0.0)

    def test_needs_a_reset(self):
        print("a pattern without reset cycles is refused")
        with self.assertRaises(ValueError):
            post.reset_cycles(pattern.recal_accesses())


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
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["t_access_ns"]), 6.0, delta=0.05)
        self.assertIn("trim_code_1 = 0", result.stdout)

    def test_prints_breakdown(self):
        print("the post command prints the read energy, its domains and the bias figures")
        accesses = pattern.macro_accesses()
        currents = {domain: (lambda amperes: lambda time: amperes + 0 * time)(10e-6 * (number + 1))
                    for number, domain in enumerate(post.DOMAINS)}
        result = self.run_post("macro", core_table(accesses, supply=1.8, currents=currents))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["read_energy_pj"]), 150e-6 * 1.8 * 20e-9 * 1e12, delta=0.01)
        self.assertAlmostEqual(float(figures["read_energy_decode_pj"]), 40e-6 * 1.8 * 20e-9 * 1e12,
                               delta=0.005)
        self.assertEqual(figures["bits_wrong"], "0")
        self.assertIn("vbp_cal_spread_mv", figures)
        self.assertIn("calibration strobe at", result.stdout)

    def test_prints_recal_figures(self):
        print("the post command prints the recalibration figures")
        result = self.run_post("recal", recal_table(pattern.recal_accesses(), supplies=(1.95, 1.3)))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        self.assertEqual(figures["bits_read"], "64")
        self.assertEqual(figures["bits_wrong"], "0")
        self.assertEqual(figures["recal_cycles"], str(pattern.RECAL_EDGES))
        self.assertEqual(figures["trim_code_1_before"], "16")
        self.assertEqual(figures["trim_code_1_after"], "17")

    def test_garbled_recal_table_fails(self):
        print("a garbled or missing recalibration table fails the post command")
        table = recal_table(pattern.recal_accesses())
        directory = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, directory)
        write_table(table, os.path.join(directory, "recal.txt"))
        with open(os.path.join(directory, "recal.txt")) as handle:
            lines = handle.readlines()
        lines[len(lines) // 2] = "1e-7 0.5 garbled\n"
        with open(os.path.join(directory, "recal.txt"), "w") as handle:
            handle.writelines(lines)
        result = subprocess.run([sys.executable, "-m", "vicsa.post", "recal", "--dir", directory],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("bits_wrong", result.stdout)
        result = self.run_post("recal", None)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("recal_cycles", result.stdout)

    def test_prints_reset_figures(self):
        print("the post command prints the reset figures from the shared table")
        for bench in ("reset_write", "reset_read"):
            accesses = pattern.SEQUENCES[bench]()
            directory = tempfile.mkdtemp()
            self.addCleanup(shutil.rmtree, directory)
            write_table(reset_table(accesses), os.path.join(directory, "reset.txt"))
            result = subprocess.run([sys.executable, "-m", "vicsa.post", bench, "--dir", directory],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
            self.assertEqual(figures["bits_read"], "68")
            self.assertEqual(figures["bits_wrong"], "0")
            self.assertEqual(figures["recal_cycles"], str(pattern.CAL_EDGES))
            self.assertEqual(figures["trim_code_1_before"], "16")
            self.assertEqual(figures["trim_code_1_after"], "17")
            self.assertEqual("interrupted_bits_wrong" in figures, bench == "reset_read")
        result = self.run_post("reset_write", None)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("bits_wrong", result.stdout)

    def test_garbled_table_fails(self):
        print("a garbled table fails the post command")
        directory = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, directory)
        with open(os.path.join(directory, "standby.txt"), "w") as handle:
            handle.write("time v(clk)\n0 0\n1e-9 nan_value\n")
        result = subprocess.run([sys.executable, "-m", "vicsa.post", "standby", "--dir", directory],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("idd_na", result.stdout)

    def test_missing_table_fails(self):
        print("a missing table fails the post command")
        result = self.run_post("macro", None)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("bits_wrong", result.stdout)


if __name__ == "__main__":
    unittest.main()
