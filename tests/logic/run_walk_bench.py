#!/usr/bin/env python3
# Walk correction bench and reset test
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "walk_correction.sv"
INCLUDE = ROOT / "rtl" / "walk_table.svh"
CASES = (
    "reset_values",
    "table_points",
    "borrow_near_wrap",
    "off_table",
    "random_stream",
    "range_changes",
    "reset_mid_stream",
)

sys.path.insert(0, str(ROOT))
from measure.data import DataError  # noqa: E402
from measure.walk_table import load_block_table, rtl_source, rtl_text  # noqa: E402
from run_bench import read_records, read_unknown_outputs  # noqa: E402


def committed_table(root=ROOT, include=INCLUDE.relative_to(ROOT)):
    """The table that the include was generated from; a stale include is an error."""
    table = rtl_source(root / include)
    path = root / table
    if rtl_text(load_block_table(path), table, include) != (root / include).read_text():
        raise DataError(f"{include} does not match {table}; regenerate it with python3 -m measure.walk_table rtl")
    return path


def run_cocotb(work, table):
    """Run the cocotb bench on Icarus; return the records of its cases."""
    from cocotb_tools.runner import get_results, get_runner

    record = work / "records.jsonl"
    record.unlink(missing_ok=True)
    log = work / "cocotb.log"
    runner = get_runner("icarus")
    runner.build(sources=[RTL], includes=[RTL.parent], hdl_toplevel="walk_correction", build_dir=work / "cocotb",
                 timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    environment = {"WALK_RECORD": str(record), "WALK_TABLE": str(table),
                   "PYTHONPATH": os.pathsep.join(filter(None, (str(ROOT), os.environ.get("PYTHONPATH"))))}
    try:
        results = runner.test(test_module="walk_bench", hdl_toplevel="walk_correction", build_dir=work / "cocotb",
                              test_dir=HERE, results_xml=str(work / "results.xml"), seed=1,
                              extra_env=environment, log_file=log)
    except SystemExit as error:
        raise RuntimeError(f"Icarus stopped with {error.code}; see {log}") from error
    tests, failed = get_results(Path(results))
    if tests != len(CASES) or failed:
        raise RuntimeError(f"cocotb ran {tests} cases of {len(CASES)} and {failed} stopped with an error; see {log}")
    if not record.is_file():
        raise RuntimeError(f"the bench wrote no records; see {log}")
    return read_records(record.read_text(), cases=CASES)


def run_reset_test(work):
    image = work / "walk_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(RTL.parent), "-o", str(image), str(RTL),
                    str(HERE / "tb_walk_reset.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "walk_reset.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RuntimeError(f"vvp ended with {result.returncode}; see {work / 'walk_reset.log'}")
    for line in result.stdout.splitlines():
        if line.startswith("UNKNOWN"):
            print(f"walk_correction: {line}")
    return read_unknown_outputs(result.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "walk").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"walk_correction: {tool} is not installed")

    # table behind the include
    try:
        table = committed_table()
    except (DataError, OSError) as error:
        sys.exit(f"walk_correction: no table to check against: {error}")
    print(f"walk_correction: table {table.relative_to(ROOT)}", flush=True)

    # cocotb bench against the reference
    print(f"walk_correction: cocotb bench of rtl/walk_correction.sv on Icarus in {work}", flush=True)
    try:
        records = run_cocotb(work, table)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"walk_correction: cocotb bench did not run: {error}")
    for case, (checks, failures) in records.items():
        print(f"walk_correction: {case}: {checks} checks, {failures} failed")

    # reset test in Icarus
    print("walk_correction: reset test in Icarus", flush=True)
    try:
        unknown = run_reset_test(work)
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"walk_correction: reset test did not run: {error}")

    failures = sum(failed for _, failed in records.values())
    used = os.times()
    print(f"walk_correction: {used.user + used.system + used.children_user + used.children_system:.1f} s of CPU")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
