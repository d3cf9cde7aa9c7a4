"""CPU time table of the sign-off runs"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import cpu_time  # noqa: E402


def write(root, parts, name, text):
    folder = os.path.join(root, *parts)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


class BenchTimesTest(unittest.TestCase):

    def setUp(self):
        self.root = tempfile.mkdtemp()

    def test_deck_and_command_runs(self):
        print("deck runs and command runs are summed by bench")
        write(self.root, ["vicsa", "spec", "macro", "tt"], "run.log", "Total elapsed time (seconds) = 12.5 \n")
        write(self.root, ["vicsa", "spec", "macro", "ss_cold"], "run.log", "Total elapsed time (seconds) = 30 \n")
        write(self.root, ["vicsa", "spec", "sense", "tt_sample_1"], "command.log",
              "code 00100\nCPU time of the simulations: 70.0 s\n")
        seconds, runs, missing, longest = cpu_time.bench_times(self.root)
        self.assertAlmostEqual(seconds[("vicsa", "macro")], 42.5)
        self.assertEqual(runs[("vicsa", "macro")], 2)
        self.assertAlmostEqual(seconds[("vicsa", "sense")], 70.0)
        self.assertAlmostEqual(longest[("vicsa", "macro")], 30.0)
        self.assertFalse(missing)

    def test_longest_in_either_order(self):
        print("the longest run is found whichever folder holds it")
        for first, second in [(12.5, 30.0), (30.0, 12.5)]:
            root = tempfile.mkdtemp()
            write(root, ["vicsa", "spec", "access", "a_tt"], "run.log", f"Total elapsed time (seconds) = {first} \n")
            write(root, ["vicsa", "spec", "access", "b_ff"], "run.log", f"Total elapsed time (seconds) = {second} \n")
            _, _, _, longest = cpu_time.bench_times(root)
            self.assertAlmostEqual(longest[("vicsa", "access")], 30.0)

    def test_run_without_time(self):
        print("a crashed run, or one with no log, is counted apart")
        write(self.root, ["vicsa", "spec", "cell", "tt"], "run.log", "Error: no such vector\n")
        os.makedirs(os.path.join(self.root, "vicsa", "spec", "cell", "ff_hot"))
        seconds, runs, missing, longest = cpu_time.bench_times(self.root)
        self.assertEqual(missing[("vicsa", "cell")], 2)
        self.assertEqual(runs[("vicsa", "cell")], 0)

    def test_last_time_of_a_log(self):
        print("the last reported time of a log is taken")
        write(self.root, ["vicsa", "spec", "startup", "tt"], "run.log",
              "Total elapsed time (seconds) = 1.0 \nTotal elapsed time (seconds) = 9.0 \n")
        seconds, _, _, _ = cpu_time.bench_times(self.root)
        self.assertAlmostEqual(seconds[("vicsa", "startup")], 9.0)


if __name__ == "__main__":
    unittest.main()
