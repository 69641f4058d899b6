#!/usr/bin/env python3
"""Logic bench: the cocotb cases closed around the loop model, and the reset test.

Prints every case with PASS or FAIL, then failures, cases, x_outputs and cpu_minutes.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic_bench"
BENCH = ROOT / "tb" / "cocotb"
TOP = "logic_harness"
TEST_MODULE = "logic_cases"
# simulation shells that are not part of hemclock_logic
NOT_LOGIC = {"loop_cosim.sv"}


class BenchError(RuntimeError):
    pass


def sources():
    files = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name not in NOT_LOGIC)
    # packages before the modules that import them
    files.sort(key=lambda path: not path.stem.endswith("_pkg"))
    if not any(path.name == "hemclock_logic.sv" for path in files):
        raise BenchError("rtl/hemclock_logic.sv is missing")
    return files + [BENCH / "logic_harness.sv"]


def read_results(path, expected=None):
    """Cases and their verdicts from cocotb's JUnit results file.

    Returns a list of (name, passed). A missing or unreadable file, a file without cases,
    or one that lacks a case of expected raises BenchError."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} is not readable: {error}") from error
    results = []
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"results file {path} has a case without a name")
        failed = any(child.tag in ("failure", "error") for child in case)
        skipped = any(child.tag == "skipped" for child in case)
        results.append((name, not failed and not skipped))
    if not results:
        raise BenchError(f"results file {path} holds no case")
    names = [name for name, _ in results]
    if len(set(names)) != len(names):
        raise BenchError(f"results file {path} repeats a case")
    if expected is not None:
        missing = [name for name in expected if name not in names]
        if missing:
            raise BenchError(f"cases missing from {path}: {', '.join(missing)}")
    return results


def read_x_outputs(text):
    """Unknown outputs summed over the reset test's runs, one 'x_outputs = N' line each."""
    found = re.findall(r"^\s*x_outputs\s*=(.*)$", text, flags=re.MULTILINE)
    if not found:
        raise BenchError("the reset test printed no x_outputs line")
    total = 0
    for item in found:
        if not re.fullmatch(r"\s*\d+\s*", item):
            raise BenchError(f"x_outputs is not a count: {item.strip()!r}")
        total += int(item)
    return total


def case_names():
    """Names of the cocotb cases, read from the test module without importing cocotb."""
    text = (BENCH / f"{TEST_MODULE}.py").read_text()
    names = re.findall(r"^@cocotb\.test\([^)]*\)\s*\nasync def (\w+)", text, flags=re.MULTILINE)
    if not names:
        raise BenchError(f"no cases found in {TEST_MODULE}.py")
    return names


def run_cases(selected=None):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError("cocotb is not installed (requirements.txt)") from error

    files = sources()
    runner = get_runner("icarus")
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / "build.log"
    try:
        runner.build(sources=files, hdl_toplevel=TOP, build_dir=BUILD, build_args=["-g2012", "-Wall"],
                     timescale=("1ns", "1ps"), always=True, log_file=log)
    except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
        raise BenchError(f"the logic did not build (see {log})") from error

    results = BUILD / "results.xml"
    if results.exists():
        results.unlink()
    sys.path[:0] = [str(BENCH), str(ROOT)]
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=BUILD, test_dir=BUILD,
                    results_xml=str(results), testcase=selected, seed=1, log_file=BUILD / "cases.log")
    except SystemExit as error:
        if error.code not in (0, None):
            print(f"simulator exited with {error.code}", file=sys.stderr)
    return read_results(results, selected or case_names())


def run_reset_test():
    completed = subprocess.run(["make", "-s", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    (BUILD / "reset_test.log").write_text(completed.stdout + completed.stderr)
    count = read_x_outputs(completed.stdout)
    # a failed reset test must show in its count, or the bench can't judge it
    if completed.returncode != 0 and count == 0:
        raise BenchError(f"make reset-test exited with {completed.returncode}")
    return count


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="run only these cases (no figures are printed)")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    start = time.time()
    try:
        results = run_cases(args.cases or None)
        for name, passed in results:
            print(f"{name} {'PASS' if passed else 'FAIL'}")
        if args.cases:
            return 0 if all(passed for _, passed in results) else 1
        x_outputs = run_reset_test()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2
    print(f"failures = {sum(not passed for _, passed in results)}")
    print(f"cases = {len(results)}")
    print(f"x_outputs = {x_outputs}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
