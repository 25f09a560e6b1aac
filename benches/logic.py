#!/usr/bin/env python3
"""logic bench: TERM_CAL's cocotb bench and its Icarus reset test."""

import contextlib
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "logic"
RTL = ROOT / "rtl" / "term_cal.sv"
RESET_TEST = ROOT / "tb" / "term_cal_tb.sv"
COCOTB_DIR = ROOT / "tb" / "cocotb"
COCOTB_MODULE = "test_term_cal"
COCOTB_SEED = 20261223
TIMEOUT_S = 600


class LogError(Exception):
    pass


def failure_count(log, source):
    """The count on the one 'failures = N' line of a simulation log."""
    # Tracebacks quote source lines indented, so only a count that starts its line is read
    lines = [line.rstrip() for line in log.splitlines() if re.match(r"failures\b", line)]
    if len(lines) != 1:
        raise LogError(f"{source}: {len(lines)} failure counts in the log, expected one")
    match = re.fullmatch(r"failures = (\d+)", lines[0])
    if match is None:
        raise LogError(f"{source}: cannot read '{lines[0]}'")
    return int(match.group(1))


def judged_count(log, status, source):
    # A simulator that stopped with an error must also have counted a failure
    count = failure_count(log, source)
    if status != 0 and count == 0:
        raise LogError(f"{source}: exit status {status} with no failure counted")
    return count


def reset_test(folder):
    program = folder / "term_cal_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), str(RESET_TEST), str(RTL)],
        capture_output=True, text=True, timeout=TIMEOUT_S,
    )
    (folder / "term_cal_tb.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not program.is_file():
        raise LogError(f"reset test: iverilog failed\n{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    log = run.stdout + run.stderr
    (folder / "term_cal_tb.log").write_text(log)
    return judged_count(log, run.returncode, "reset test")


def cocotb_test(folder):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    build_dir = folder / "cocotb"
    log_path = build_dir / "test.log"
    results = build_dir / "results.xml"
    build_dir.mkdir(parents=True, exist_ok=True)
    log_path.unlink(missing_ok=True)
    results.unlink(missing_ok=True)

    # The simulator's Python gets the runner's sys.path. The runner's own messages go to
    # stderr, because signoff reads figures from stdout.
    sys.path.insert(0, str(COCOTB_DIR))
    status = 0
    with contextlib.redirect_stdout(sys.stderr):
        try:
            runner = get_runner("icarus")
        except SystemExit as error:
            raise LogError(f"cocotb: {error}") from None
        try:
            runner.build(sources=[RTL], hdl_toplevel="term_cal", build_dir=build_dir, always=True,
                         timescale=("1ns", "1ps"), log_file=build_dir / "build.log")
        except (RuntimeError, SystemExit) as error:
            raise LogError(f"cocotb: build failed ({error}), see {build_dir / 'build.log'}") from None
        try:
            runner.test(test_module=COCOTB_MODULE, hdl_toplevel="term_cal", build_dir=build_dir,
                        test_dir=build_dir, seed=COCOTB_SEED, results_xml=str(results),
                        timescale=("1ns", "1ps"), log_file=log_path)
        except (RuntimeError, SystemExit):
            status = 1

    if not log_path.is_file():
        raise LogError("cocotb: the simulation wrote no log")
    count = judged_count(log_path.read_text(errors="replace"), status, "cocotb")
    try:
        tests, failed = get_results(results)
    except Exception as error:
        raise LogError(f"cocotb: cannot read {results}: {error}") from error
    if tests != 1 or bool(failed) != bool(count):
        raise LogError(f"cocotb: results list {tests} tests with {failed} failed, the log {count} failures")
    return count


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        figures = {"cocotb_failures": cocotb_test(folder), "reset_test_failures": reset_test(folder)}
    except (LogError, ImportError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"{BENCH}: {error}")
    figures["failures"] = figures["cocotb_failures"] + figures["reset_test_failures"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 2)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
