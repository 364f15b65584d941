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
from run_bench import run_cocotb_bench, run_icarus_reset  # noqa: E402


def committed_table(root=ROOT, include=INCLUDE.relative_to(ROOT)):
    """The table that the include was generated from; a stale include is an error."""
    table = rtl_source(root / include)
    path = root / table
    if rtl_text(load_block_table(path), table, include) != (root / include).read_text():
        raise DataError(f"{include} does not match {table}; regenerate it with python3 -m measure.walk_table rtl")
    return path


def run_cocotb(work, table):
    environment = {"WALK_TABLE": str(table),
                   "PYTHONPATH": os.pathsep.join(filter(None, (str(ROOT), os.environ.get("PYTHONPATH"))))}
    return run_cocotb_bench(work, "walk_correction", "walk_bench", CASES, HERE, "WALK_RECORD", environment,
                            includes=[RTL.parent])


def run_reset_test(work):
    return run_icarus_reset(work, "walk_correction", "tb_walk_reset.sv", "walk_reset", "walk_correction",
                            includes=[RTL.parent])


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
