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


# Figures of the OpenROAD flow
FLOW_REPORT = ROOT / "flow/report.py"


def checks_log(setup=(0.61, 2.6), hold=(0.37, 0.09), antennas=0, finished=True):
    lines = [f"check: antenna_nets {antennas}"]
    for corner, setup_slack, hold_slack in zip(("slow", "fast"), setup, hold):
        lines += [f"check: setup_slack_ns {corner} {setup_slack}", f"check: hold_slack_ns {corner} {hold_slack}"]
    lines += ["check: cells 661", "check: core_um 119.52 117.18"]
    if finished:
        lines.append("check: finished")
    return "\n".join(lines) + "\n"


ROUTE_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 40.1, 50.2 ) - ( 40.3, 50.4 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net7 net9
\tbbox = ( 10.0, 20.0 ) - ( 10.2, 20.1 ) on Layer Metal3
"""
ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 40.\n[INFO DRT-0199]   Number of violations = 2.\n"


def run_flow_report(tmp_path, checks, report=ROUTE_REPORT, log=ROUTE_LOG):
    files = []
    for name, text in (("checks.log", checks), ("route_drc.rpt", report), ("route.log", log)):
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        files.append(str(path))
    return subprocess.run(["python3", str(FLOW_REPORT), *files], capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_flow_figures_known(tmp_path):
    result = run_flow_report(tmp_path, checks_log(antennas=1))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"violations": "3", "setup_slack_ns": "0.6100", "hold_slack_ns": "0.0900"}


@pytest.mark.parametrize("setup, hold, worst_setup, worst_hold", [
    ((0.61, 2.6), (0.37, 0.09), "0.6100", "0.0900"),
    ((2.6, 0.61), (0.09, 0.37), "0.6100", "0.0900"),
    ((-0.2, 1.5), (0.3, -0.05), "-0.2000", "-0.0500"),
    ((1.5, -0.2), (-0.05, 0.3), "-0.2000", "-0.0500"),
])
def test_flow_takes_worst_corner(tmp_path, setup, hold, worst_setup, worst_hold):
    result = run_flow_report(tmp_path, checks_log(setup=setup, hold=hold))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["setup_slack_ns"] == worst_setup
    assert figures(result.stdout)["hold_slack_ns"] == worst_hold


def test_flow_clean_route(tmp_path):
    result = run_flow_report(tmp_path, checks_log(), report="", log="[INFO DRT-0199]   Number of violations = 0.\n")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["violations"] == "0"


@pytest.mark.parametrize("checks, report, log", [
    (None, ROUTE_REPORT, ROUTE_LOG),
    (checks_log(), None, ROUTE_LOG),
    (checks_log(), ROUTE_REPORT, None),
    (checks_log(finished=False), ROUTE_REPORT, ROUTE_LOG),
    (checks_log().replace("check: antenna_nets 0\n", ""), ROUTE_REPORT, ROUTE_LOG),
    (checks_log().replace("hold_slack_ns fast 0.09", "hold_slack_ns fast abc"), ROUTE_REPORT, ROUTE_LOG),
    (checks_log().replace("setup_slack_ns slow 0.61", "setup_slack_ns slow 1e+30"), ROUTE_REPORT, ROUTE_LOG),
    (checks_log().replace("setup_slack_ns fast 2.6\n", ""), ROUTE_REPORT, ROUTE_LOG),
    (checks_log() + "check: hold_slack_ns fast 0.5\n", ROUTE_REPORT, ROUTE_LOG),
    (checks_log(), ROUTE_REPORT, "[INFO DRT-0199]   Number of violations = 0.\n"),
    (checks_log(), ROUTE_REPORT, "detailed route ended\n"),
])
def test_flow_missing_or_garbled_fails(tmp_path, checks, report, log):
    result = run_flow_report(tmp_path, checks, report, log)
    assert result.returncode != 0
    assert " = " not in result.stdout
