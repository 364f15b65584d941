#!/usr/bin/env python3
# Logic bench and reset test
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "calibration.sv"
CASES = (
    "reset_values",
    "offset_sweep",
    "decision_boundaries",
    "noisy_searches",
    "threshold_pins_clock_stopped",
    "calibrate_during_search",
    "reset_mid_search",
)


def read_records(text, cases=CASES):
    """Add up the failed checks of every case; a case missing, repeated or garbled is an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            case, checks, failures = record["case"], record["checks"], record["failures"]
        except (ValueError, KeyError, TypeError) as error:
            raise ValueError(f"record line {number} is garbled: {line!r}") from error
        if not (isinstance(checks, int) and isinstance(failures, int) and 0 <= failures <= checks and checks > 0):
            raise ValueError(f"record line {number} has impossible counts: {line!r}")
        if case not in cases:
            raise ValueError(f"record line {number} names an unknown case {case!r}")
        if case in found:
            raise ValueError(f"case {case} was recorded twice")
        found[case] = (checks, failures)
    missing = [case for case in cases if case not in found]
    if missing:
        raise ValueError(f"no record of {', '.join(missing)}")
    return found


def read_unknown_outputs(text):
    """Read the reset test's count; the test must have reached its end with some checks."""
    counts = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    checks = re.findall(r"^reset test: (\d+) checks finished$", text, re.MULTILINE)
    if len(counts) != 1 or len(checks) != 1:
        raise ValueError("the reset test printed no single count and end line")
    if int(checks[0]) == 0:
        raise ValueError("the reset test made no check")
    return int(counts[0])


def run_cocotb_bench(work, toplevel, module, cases, test_dir, record_variable, extra_env=None, includes=()):
    """Run a cocotb bench of rtl/TOPLEVEL.sv on Icarus; return the records of its cases."""
    from cocotb_tools.runner import get_results, get_runner

    source = ROOT / "rtl" / f"{toplevel}.sv"
    record = work / "records.jsonl"
    record.unlink(missing_ok=True)
    log = work / "cocotb.log"
    runner = get_runner("icarus")
    runner.build(sources=[source], includes=list(includes), hdl_toplevel=toplevel, build_dir=work / "cocotb",
                 timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    environment = {record_variable: str(record), **(extra_env or {})}
    try:
        results = runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=work / "cocotb",
                              test_dir=test_dir, results_xml=str(work / "results.xml"), seed=1,
                              extra_env=environment, log_file=log)
    except SystemExit as error:
        raise RuntimeError(f"Icarus stopped with {error.code}; see {log}") from error
    tests, failed = get_results(Path(results))
    if tests != len(cases) or failed:
        raise RuntimeError(f"cocotb ran {tests} cases of {len(cases)} and {failed} stopped with an error; see {log}")
    if not record.is_file():
        raise RuntimeError(f"the bench wrote no records; see {log}")
    return read_records(record.read_text(), cases=cases)


def run_icarus_reset(work, toplevel, testbench, name, label, includes=()):
    """Build and run a reset testbench of rtl/TOPLEVEL.sv in Icarus; return its count of unknown outputs."""
    image = work / f"{name}.vvp"
    include_flags = [flag for folder in includes for flag in ("-I", str(folder))]
    subprocess.run(["iverilog", "-g2012", *include_flags, "-o", str(image), str(ROOT / "rtl" / f"{toplevel}.sv"),
                    str(HERE / testbench)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RuntimeError(f"vvp ended with {result.returncode}; see {work / f'{name}.log'}")
    for line in result.stdout.splitlines():
        if line.startswith("UNKNOWN"):
            print(f"{label}: {line}")
    return read_unknown_outputs(result.stdout)


def run_cocotb(work):
    return run_cocotb_bench(work, "calibration", "search_bench", CASES, work, "LOGIC_RECORD")


def run_reset_test(work):
    return run_icarus_reset(work, "calibration", "tb_reset.sv", "reset", "logic")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"logic: {tool} is not installed")

    # cocotb bench of the search
    print(f"logic: cocotb bench of rtl/calibration.sv on Icarus in {work}", flush=True)
    try:
        records = run_cocotb(work)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"logic: cocotb bench did not run: {error}")
    for case, (checks, failures) in records.items():
        print(f"logic: {case}: {checks} checks, {failures} failed")

    # reset test in Icarus
    print("logic: reset test in Icarus", flush=True)
    try:
        unknown = run_reset_test(work)
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"logic: reset test did not run: {error}")

    failures = sum(failed for _, failed in records.values())
    used = os.times()
    print(f"logic: {used.user + used.system + used.children_user + used.children_system:.1f} s of CPU")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
