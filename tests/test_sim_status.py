"""Outcome of a signoff sim run"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import sim_status  # noqa: E402

MISSED = """\
macro tt: bits_read=144, bits_wrong=0, cal_cycles=19, read_energy_pj=11.53
macro tt vdd=1.2: bits_read=144, bits_wrong=0, cal_cycles=19, read_energy_pj=5.1
row function_typical, met on the schematic: 0 (at most 0) at tt
row read_energy, missed on the schematic: 11.53 (at most 11) at tt
Not a sign-off. Schematic of vicsa_bitcell and 17 more; runs in build/sim/spec
"""

FAILED = """\
access tt mismatch: t_access_ns=2.1754..2.2064(sigma 0.0219)
access tt temp=0 vdd=1.3: the post of bench access exited with 1: access: no vector v(vdd_array); see post.log
access tt temp=85 vdd=1.3: t_access_ns=3.9977
row read_access, not measured: 1 of 2 runs gave no value: at tt temp=0 vdd=1.3, the post exited with 1
"""

NO_ROWS = """\
timing fs_cold: t_sen=1.2, t_sae=2.5
write fs_cold: ngspice: Error: RHS "v(nonexistent)" invalid; see run.log
"""


class OutcomeTest(unittest.TestCase):

    def test_missed_row_is_listed(self):
        print("a missed row is listed and both runs count as run")
        runs, failed, missed, unmeasured = sim_status.outcome(MISSED.splitlines(), {"macro"})
        self.assertEqual(runs, ["macro tt", "macro tt vdd=1.2"])
        self.assertEqual((failed, missed, unmeasured), ([], ["read_energy"], []))

    def test_failed_run(self):
        print("a run that gave no figure fails, whatever its where holds")
        runs, failed, missed, unmeasured = sim_status.outcome(FAILED.splitlines(), {"access"})
        self.assertEqual(runs, ["access tt mismatch", "access tt temp=85 vdd=1.3"])
        self.assertEqual(len(failed), 1)
        self.assertTrue(failed[0].startswith("access tt temp=0 vdd=1.3: the post"))
        self.assertEqual(unmeasured, ["read_access"])

    def test_bench_without_rows(self):
        print("a failed run of a bench that no row reads still fails")
        runs, failed, _, _ = sim_status.outcome(NO_ROWS.splitlines(), {"timing", "write"})
        self.assertEqual(runs, ["timing fs_cold"])
        self.assertEqual(len(failed), 1)


class CommandTest(unittest.TestCase):

    def run_tool(self, text, *benches):
        directory = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, directory)
        path = os.path.join(directory, "sim.log")
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
        tool = os.path.join(os.path.dirname(__file__), "..", "tools", "sim_status.py")
        return subprocess.run([sys.executable, tool, path, *benches], capture_output=True, text=True)

    def test_exit_status(self):
        print("missed rows pass, failed runs and unreadable logs fail")
        result = self.run_tool(MISSED, "macro")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("read_energy", result.stdout)
        self.assertNotEqual(self.run_tool(FAILED, "access").returncode, 0)
        self.assertNotEqual(self.run_tool(None, "macro").returncode, 0)
        self.assertNotEqual(self.run_tool("SIGNOFF ERROR: cannot read\n", "macro").returncode, 0)
        self.assertNotEqual(self.run_tool(MISSED, "access").returncode, 0)


if __name__ == "__main__":
    unittest.main()
