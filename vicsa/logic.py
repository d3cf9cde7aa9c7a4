"""Calibration logic's self-checking bench and reset test, in Icarus"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
DESIGN = "rtl/vicsa_cal.sv"
CASES = "tests/cases/logic_cases.txt"
BENCHES = {
    "model": "tests/logic/tb_cal_model.sv",
    "reset": "tests/logic/tb_cal_reset.sv",
}

# Lines the benches print, and the lines Icarus adds
CASE_PASS = re.compile(r"^pass case (\d+) (\w+) offset (-?\d+) code (\d+) residual (-?\d+) cycles (\d+)$")
CASE_FAIL = re.compile(r"^FAIL case (\d+) (\w+) offset (-?\d+) code (\d+) expected (\d+) residual (-?\d+) "
                       r"expected (-?\d+) ready ([01xz]) cal ([01xz]) held ([01xz]) cycles (\d+)$")
MODEL_SUMMARY = re.compile(r"^logic model: (\d+) cases, (\d+) passed, (\d+) failed$")
RESET_LANE = re.compile(r"^lane (\w+): (\d+) checks, (\d+) unknown output bits, (\d+) failed$")
RESET_UNKNOWN = re.compile(r"^UNKNOWN \w+ \d+ bits at ")
RESET_FAIL = re.compile(r"^FAIL \w+ ")
RESET_SUMMARY = re.compile(r"^logic reset: (\d+) of (\d+) lanes, (\d+) checks, (\d+) unknown output bits, "
                           r"(\d+) failed$")
FATAL = re.compile(r"^(FATAL: .*|\s+Time: \d+\s+Scope: \S+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    """A bench that could not run or whose output cannot be read."""


def parse_model(text):
    """Cases compared and the failing case lines, from the model bench's output."""
    cases, failures, summary = 0, [], None
    for line in text.splitlines():
        if CASE_PASS.match(line):
            cases += 1
        elif CASE_FAIL.match(line):
            cases += 1
            failures.append(line)
        elif match := MODEL_SUMMARY.match(line):
            if summary is not None:
                raise BenchError("the model bench printed two summaries")
            summary = tuple(int(group) for group in match.groups())
        elif not (FATAL.match(line) or FINISH.match(line) or not line.strip()):
            raise BenchError(f"the model bench printed a line that cannot be parsed: {line!r}")
    if summary is None:
        raise BenchError("the model bench ended before its summary")
    total, passed, failed = summary
    if total != cases or failed != len(failures) or passed + failed != total:
        raise BenchError(f"the model bench's summary ({total} cases, {passed} passed, {failed} failed) "
                         f"disagrees with its {cases} case lines, {len(failures)} failing")
    return cases, failures


def parse_reset(text):
    """Unknown output bits and the failure lines, from the reset test's output."""
    lanes, failures, summary = [], [], None
    for line in text.splitlines():
        if match := RESET_LANE.match(line):
            lanes.append((match.group(1), *(int(group) for group in match.groups()[1:])))
        elif RESET_FAIL.match(line) or RESET_UNKNOWN.match(line):
            failures.append(line)
        elif match := RESET_SUMMARY.match(line):
            if summary is not None:
                raise BenchError("the reset test printed two summaries")
            summary = tuple(int(group) for group in match.groups())
        elif not (FATAL.match(line) or FINISH.match(line) or not line.strip()):
            raise BenchError(f"the reset test printed a line that cannot be parsed: {line!r}")
    if summary is None:
        raise BenchError("the reset test ended before its summary")
    finished, total, checks, unknown, failed = summary
    if finished != total or len(lanes) != total:
        raise BenchError(f"{finished} of the reset test's {total} lanes finished, {len(lanes)} reported")
    if checks == 0:
        raise BenchError("the reset test made no check")
    if (sum(lane[1] for lane in lanes), sum(lane[2] for lane in lanes), sum(lane[3] for lane in lanes)) \
            != (checks, unknown, failed):
        raise BenchError("the reset test's summary disagrees with its lanes")
    return unknown, failed, failures


def run(command, log, what):
    """Run one tool, keep its output, and fail where it fails."""
    print(f"logic: {' '.join(command)}", file=sys.stderr)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what}: {error}") from None
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    return done


def simulate(name, directory):
    """Compile one bench with the design and run it; return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = os.path.join(directory, f"{name}.vvp")
    compiled = run(["iverilog", "-g2012", "-Wall", "-o", image, DESIGN, BENCHES[name]],
                   os.path.join(directory, f"{name}_compile.log"), f"compiling the {name} bench")
    if compiled.returncode != 0 or not os.path.exists(image):
        raise BenchError(f"the {name} bench does not compile: {(compiled.stderr or compiled.stdout).strip()[-400:]}")
    arguments = [f"+cases={os.path.join(ROOT, CASES)}"] if name == "model" else []
    done = run(["vvp", "-n", image, *arguments],
               os.path.join(directory, f"{name}.log"), f"running the {name} bench")
    if done.returncode != 0 and "FATAL" not in done.stdout:
        raise BenchError(f"vvp ended the {name} bench with status {done.returncode}: {done.stderr.strip()[-400:]}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder for the compiled benches and logs")
    arguments = parser.parse_args()
    directory = arguments.dir or tempfile.mkdtemp(prefix="vicsa_logic_")
    os.makedirs(directory, exist_ok=True)
    try:
        cases, model_failures = parse_model(simulate("model", directory))
        unknown, reset_failed, reset_failures = parse_reset(simulate("reset", directory))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"CPU time of the simulations: {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)

    for line in model_failures + reset_failures:
        print(f"logic: {line}")
    print(f"failures = {len(model_failures) + reset_failed}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
