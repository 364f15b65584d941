# Calibration logic test in Icarus
import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_search_and_adder(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/calibration.sv"), str(ROOT / "tests/logic/tb_calibration.sv")],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "failures = 0" in result.stdout
    assert "FAIL" not in result.stdout


# Readers of the logic bench's outputs
def load_runner():
    spec = importlib.util.spec_from_file_location("run_bench", ROOT / "tests/logic/run_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def records(*rows):
    return "\n".join(json.dumps({"case": case, "checks": checks, "failures": failures}) for case, checks, failures in rows)


def test_records_add_up():
    runner = load_runner()
    text = records(("one", 10, 0), ("two", 5, 3), ("three", 7, 2))
    found = runner.read_records(text, cases=("one", "two", "three"))
    assert sum(failed for _, failed in found.values()) == 5
    assert found["two"] == (5, 3)


@pytest.mark.parametrize("text", [
    "",
    records(("one", 10, 0)),
    records(("one", 10, 0), ("two", 5, 1), ("two", 5, 1)),
    records(("one", 10, 0), ("two", 5, 1), ("four", 1, 0)),
    records(("one", 10, 0), ("two", 5, 6)),
    records(("one", 10, 0), ("two", 0, 0)),
    records(("one", 10, 0)) + "\n{\"case\": \"two\", \"checks\": 5",
    records(("one", 10, 0)) + "\nfailures = 0",
])
def test_records_missing_or_garbled_fail(text):
    runner = load_runner()
    with pytest.raises(ValueError):
        runner.read_records(text, cases=("one", "two"))


def test_unknown_outputs_read():
    runner = load_runner()
    text = "UNKNOWN cal_lo x after reset\nreset test: 92 checks finished\nunknown_outputs = 3\n"
    assert runner.read_unknown_outputs(text) == 3


@pytest.mark.parametrize("text", [
    "",
    "reset test: 92 checks finished\n",
    "unknown_outputs = 0\n",
    "reset test: 0 checks finished\nunknown_outputs = 0\n",
    "reset test: 92 checks finished\nunknown_outputs = x\n",
    "reset test: 92 checks finished\nunknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_unknown_outputs_missing_or_garbled_fail(text):
    runner = load_runner()
    with pytest.raises(ValueError):
        runner.read_unknown_outputs(text)
