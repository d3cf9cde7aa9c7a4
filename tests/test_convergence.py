"""Convergence comparison"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import convergence  # noqa: E402

DECK = """* run at tt
.option seed=1 klu trtol={trtol}
.control
let ceiling = 1e-9 * $step_scale
tran $&ceiling 551n 0 $&ceiling
.endc
"""


def make_run(root, trtol, scale, runs):
    """A signoff sim output with one folder for each (bench, where): log text."""
    os.makedirs(os.path.join(root, "spice"), exist_ok=True)
    with open(os.path.join(root, "spice", ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset step_scale = {scale}\n")
    for (bench, where), text in runs.items():
        folder = os.path.join(root, "spec", bench, where)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(DECK.format(trtol=trtol))
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(text)


class CompareTest(unittest.TestCase):

    def setUp(self):
        self.root = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.root)
        self.configured = os.path.join(self.root, "configured")
        self.halved = os.path.join(self.root, "halved")

    def test_moves(self):
        print("each figure is paired with its halved run and the move is its difference")
        make_run(self.configured, 1, 1, {
            ("access", "tt_temp_0"): "t_access_ns = 4.0000\nTotal elapsed time (seconds) = 300.5 \n",
            ("access", "fs_hot_temp_85"): "t_access_ns = 5.2\n"})
        make_run(self.halved, 0.5, 0.5, {
            ("access", "tt_temp_0"): "t_access_ns = 4.0400\nTotal elapsed time (seconds) = 610.0 \n",
            ("access", "fs_hot_temp_85"): "t_access_ns = 5.148\n"})
        rows, seconds = convergence.compare(self.configured, self.halved)
        moves = {where: after - before for _, where, _, before, after in rows}
        self.assertAlmostEqual(moves["tt_temp_0"], 0.04, places=9)
        self.assertAlmostEqual(moves["fs_hot_temp_85"], -0.052, places=9)
        self.assertAlmostEqual(convergence.relative_move(5.2, 5.148), -0.01, places=9)
        self.assertAlmostEqual(convergence.relative_move(-2.0, -1.0), 0.5, places=9)
        self.assertIsNone(convergence.relative_move(0.0, 1.0))
        self.assertEqual(seconds[("access", "tt_temp_0")], (300.5, 610.0))
        self.assertEqual(seconds[("access", "fs_hot_temp_85")], (None, None))

    def test_missing_figure_fails(self):
        print("a figure printed by only one run fails the comparison")
        make_run(self.configured, 1, 1, {("access", "tt"): "t_access_ns = 4.0\n"})
        make_run(self.halved, 0.5, 0.5, {("access", "tt"): "Error: no such vector\n"})
        with self.assertRaises(convergence.ConvergenceError):
            convergence.compare(self.configured, self.halved)

    def test_garbled_figure_fails(self):
        print("a garbled number counts as a missing figure")
        make_run(self.configured, 1, 1, {("access", "tt"): "t_access_ns = 4.0\n"})
        make_run(self.halved, 0.5, 0.5, {("access", "tt"): "t_access_ns = 4.o\n"})
        with self.assertRaises(convergence.ConvergenceError):
            convergence.compare(self.configured, self.halved)

    def test_missing_run_fails(self):
        print("a run folder on one side only fails the comparison")
        make_run(self.configured, 1, 1, {("access", "tt"): "t_access_ns = 4.0\n",
                                         ("access", "fs_hot"): "t_access_ns = 5.0\n"})
        make_run(self.halved, 0.5, 0.5, {("access", "tt"): "t_access_ns = 4.0\n"})
        with self.assertRaises(convergence.ConvergenceError):
            convergence.compare(self.configured, self.halved)

    def test_numerics_not_halved_fails(self):
        print("a second run that did not halve trtol or the step scale fails")
        for trtol, scale in [(1, 0.5), (0.5, 1), (0.25, 0.5)]:
            make_run(self.configured, 1, 1, {("access", "tt"): "t_access_ns = 4.0\n"})
            make_run(self.halved, trtol, scale, {("access", "tt"): "t_access_ns = 4.0\n"})
            with self.assertRaises(convergence.ConvergenceError):
                convergence.compare(self.configured, self.halved)

    def test_deck_without_scaled_ceiling_fails(self):
        print("a deck whose transient ignores step_scale fails")
        make_run(self.configured, 1, 1, {("write", "tt"): "wl_min_ns = 0.7\n"})
        make_run(self.halved, 0.5, 0.5, {("write", "tt"): "wl_min_ns = 0.7\n"})
        for root in (self.configured, self.halved):
            deck = os.path.join(root, "spec", "write", "tt", "run.sp")
            with open(deck) as handle:
                text = handle.read()
            with open(deck, "w") as handle:
                handle.write(text.replace("tran $&ceiling 551n 0 $&ceiling", "tran 10p 42n"))
        with self.assertRaises(convergence.ConvergenceError):
            convergence.compare(self.configured, self.halved)

    def test_command_bench_states_its_scale(self):
        print("a command bench passes only where its log states the step scale it used")
        for stated, passes in [("step_scale 0.5", True), ("", False), ("step_scale 1", False)]:
            for root, trtol, scale, text in [(self.configured, 1, 1, "step_scale 1"),
                                             (self.halved, 0.5, 0.5, stated)]:
                make_run(root, trtol, scale, {})
                folder = os.path.join(root, "spec", "sense", "tt_sample_1")
                os.makedirs(folder, exist_ok=True)
                with open(os.path.join(folder, "header.spice"), "w") as handle:
                    handle.write(f".option seed=1 klu trtol={trtol}\n")
                with open(os.path.join(folder, "command.log"), "w") as handle:
                    handle.write(f"sense: {text}\nresidual_ua = 0.31\n")
            if passes:
                rows, _ = convergence.compare(self.configured, self.halved)
                self.assertEqual([row[2] for row in rows], ["residual_ua"])
            else:
                with self.assertRaises(convergence.ConvergenceError):
                    convergence.compare(self.configured, self.halved)

    def test_command_prints_table(self):
        print("the command prints the moves and fails on an empty folder")
        make_run(self.configured, 1, 1, {("access", "tt"): "t_access_ns = 4.0\n"})
        make_run(self.halved, 0.5, 0.5, {("access", "tt"): "t_access_ns = 4.2\n"})
        tool = os.path.join(os.path.dirname(__file__), "..", "tools", "convergence.py")
        result = subprocess.run([sys.executable, tool, self.configured, self.halved],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("t_access_ns", result.stdout)
        self.assertIn("5.000%", result.stdout)
        empty = os.path.join(self.root, "empty")
        os.makedirs(empty)
        result = subprocess.run([sys.executable, tool, self.configured, empty],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
