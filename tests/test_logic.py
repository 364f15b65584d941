# Calibration logic test in Icarus
import shutil
import subprocess
from pathlib import Path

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
