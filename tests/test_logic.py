"""Logic bench script and its generated cases"""

import io
import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

from vicsa import logic

ROOT = os.path.join(os.path.dirname(__file__), "..")

MODEL_OUTPUT = """\
pass case 1 spread offset 2406719 code 22 residual 83669 cycles 15
FAIL case 2 on_level offset 500000 code 17 expected 16 residual -250000 expected 250000 ready 1 cal 0 held 1 cycles 15
pass case 3 zero offset 0 code 0 residual 250000 cycles 15
pass case 4 one_pa offset -1 code 0 residual 249999 cycles 15
logic model: 4 cases, 3 passed, 1 failed
FATAL: tests/logic/tb_cal_model.sv:150: calibration logic differs from the model
       Time: 26671000  Scope: tb_cal_model.$unm_blk_23
"""

LANES = ["power_up_clock_running", "search_clock_stopped_low", "done_clock_stopped_high"]

RESET_OUTPUT = """\
lane power_up_clock_running: 400 checks, 0 unknown output bits, 0 failed
UNKNOWN search_clock_stopped_low 2 bits at 301.001 ns (asserted): CAL x T 00000000000000000000 READY x
lane search_clock_stopped_low: 700 checks, 2 unknown output bits, 0 failed
FAIL done_clock_stopped_high search after reset: READY 0 CAL 1 T 00000000000000000000, expected 01111100000001010100, after 44 cycles
lane done_clock_stopped_high: 800 checks, 0 unknown output bits, 1 failed
logic reset: 3 of 3 lanes, 1900 checks, 2 unknown output bits, 1 failed
FATAL: tests/logic/tb_cal_reset.sv:219: calibration reset test failed
       Time: 920000  Scope: tb_cal_reset.$unm_blk_30
"""


class ModelParseTest(unittest.TestCase):

    def test_known_output(self):
        print("the model bench's output gives 4 cases and its one failing line")
        cases, failures = logic.parse_model(MODEL_OUTPUT)
        self.assertEqual(cases, 4)
        self.assertEqual(len(failures), 1)
        self.assertIn("on_level offset 500000 code 17 expected 16", failures[0])

    def test_clean_output(self):
        print("a clean run with $finish gives no failure")
        text = "\n".join(line for line in MODEL_OUTPUT.splitlines()
                         if not line.startswith(("FAIL", "FATAL", " ")))
        text = text.replace("4 cases, 3 passed, 1 failed", "3 cases, 3 passed, 0 failed")
        text += "\ntests/logic/tb_cal_model.sv:151: $finish called at 26671000 (1ps)\n"
        self.assertEqual(logic.parse_model(text), (3, []))

    def test_truncated_output_fails(self):
        print("output cut before the summary fails")
        with self.assertRaises(logic.BenchError):
            logic.parse_model(MODEL_OUTPUT.split("logic model:")[0])
        with self.assertRaises(logic.BenchError):
            logic.parse_model("")

    def test_garbled_line_fails(self):
        print("a garbled or unknown line fails")
        for bad in ["pass case 1 spread offset 24x6719 code 22 residual 83669 cycles 15",
                    "FAIL case 2 on_level offset 500000 code 17",
                    "VCD warning: something else"]:
            with self.assertRaises(logic.BenchError, msg=bad):
                logic.parse_model(bad + "\n" + MODEL_OUTPUT)

    def test_summary_must_agree(self):
        print("a summary that disagrees with the case lines fails, in either direction")
        for summary in ["logic model: 5 cases, 4 passed, 1 failed", "logic model: 4 cases, 4 passed, 0 failed",
                        "logic model: 4 cases, 2 passed, 2 failed"]:
            with self.assertRaises(logic.BenchError, msg=summary):
                logic.parse_model(MODEL_OUTPUT.replace("logic model: 4 cases, 3 passed, 1 failed", summary))


class ResetParseTest(unittest.TestCase):

    def test_known_output(self):
        print("the reset test's output gives 2 unknown bits and 1 failure")
        unknown, failed, lines = logic.parse_reset(RESET_OUTPUT)
        self.assertEqual((unknown, failed), (2, 1))
        self.assertEqual(len(lines), 2)
        self.assertTrue(lines[0].startswith("UNKNOWN search_clock_stopped_low"))

    def test_missing_lane_fails(self):
        print("a lane that never reports, or a lane count short of the total, fails")
        text = "\n".join(line for line in RESET_OUTPUT.splitlines() if not line.startswith("lane done"))
        with self.assertRaises(logic.BenchError):
            logic.parse_reset(text)
        with self.assertRaises(logic.BenchError):
            logic.parse_reset(RESET_OUTPUT.replace("3 of 3 lanes", "2 of 3 lanes"))

    def test_truncated_or_garbled_fails(self):
        print("reset output cut before its summary, or with a garbled line, fails")
        with self.assertRaises(logic.BenchError):
            logic.parse_reset(RESET_OUTPUT.split("logic reset:")[0])
        with self.assertRaises(logic.BenchError):
            logic.parse_reset(RESET_OUTPUT.replace("2 unknown output bits, 0 failed", "2 unknown output bits"))

    def test_summary_must_agree(self):
        print("unknown bits in the summary must match the lanes")
        with self.assertRaises(logic.BenchError):
            logic.parse_reset(RESET_OUTPUT.replace("1900 checks, 2 unknown", "1900 checks, 0 unknown"))


class CommandTest(unittest.TestCase):

    def test_missing_tool_fails(self):
        print("without iverilog the command exits non-zero and prints no figure")
        directory = tempfile.mkdtemp()
        printed = io.StringIO()
        with mock.patch("shutil.which", return_value=None), mock.patch("sys.stdout", printed), \
                mock.patch("sys.stderr", io.StringIO()), mock.patch("sys.argv", ["logic", "--dir", directory]):
            self.assertNotEqual(logic.main(), 0)
        self.assertNotIn("failures", printed.getvalue())

    def test_compile_error_fails(self):
        print("a bench that does not compile fails")
        directory = tempfile.mkdtemp()
        broken = os.path.join(directory, "broken.sv")
        with open(broken, "w") as handle:
            handle.write("module broken; initial begin $display(\"x\") end endmodule\n")
        with mock.patch.dict(logic.BENCHES, {"model": broken}):
            with self.assertRaises(logic.BenchError):
                logic.simulate("model", directory)

    def test_bench_that_ends_early_fails(self):
        print("a bench that stops before its summary fails the command")
        directory = tempfile.mkdtemp()
        early = os.path.join(directory, "early.sv")
        with open(early, "w") as handle:
            handle.write("module early;\n  initial begin\n    $display(\"pass case 1 zero offset 0 code 0 "
                         "residual 250000 cycles 15\");\n    $finish;\n  end\nendmodule\n")
        with mock.patch.dict(logic.BENCHES, {"model": early}):
            with self.assertRaises(logic.BenchError):
                logic.parse_model(logic.simulate("model", directory))


class CasesTest(unittest.TestCase):

    def test_committed_cases_are_fresh(self):
        print("the committed logic cases equal a fresh run of their generator")
        with tempfile.TemporaryDirectory() as directory:
            fresh = os.path.join(directory, "logic_cases.txt")
            subprocess.run([sys.executable, os.path.join(ROOT, "tests", "cases", "make_logic_cases.py"), fresh],
                           check=True, capture_output=True)
            with open(fresh) as handle:
                made = handle.read()
        with open(os.path.join(ROOT, "tests", "cases", "logic_cases.txt")) as handle:
            self.assertEqual(handle.read(), made)

    def test_cases_cover_the_edges(self):
        print("the cases hold 100 or more calibrations and every edge kind, in groups of four")
        with open(os.path.join(ROOT, "tests", "cases", "logic_cases.txt")) as handle:
            rows = [line.split() for line in handle if not line.startswith("#")]
        self.assertGreaterEqual(len(rows), 100)
        self.assertEqual(len(rows) % 4, 0)
        labels = {row[0] for row in rows}
        self.assertLessEqual({"spread", "beyond_full_scale", "on_level", "zero", "one_lsb"}, labels)
        offsets = [int(row[1]) for row in rows if row[0] == "on_level"]
        self.assertTrue(any(offset > 0 for offset in offsets) and any(offset < 0 for offset in offsets))
        for row in rows:
            offset, code = int(row[1]), int(row[7])
            if row[0] == "beyond_full_scale":
                self.assertEqual(code & 0xF, 15, row)
                self.assertEqual(code >> 4, int(offset > 0), row)


if __name__ == "__main__":
    unittest.main()
