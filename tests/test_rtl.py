"""The calibration search in Icarus, against an independent model of a monotonic line."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_sar_reaches_the_true_code(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed for the calibration test")
    image = tmp_path / "tb_sar.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/rs_digital.sv"),
                    str(ROOT / "tests/rtl/tb_sar.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(result.stdout)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert summary, "the SAR bench printed no summary"
    assert summary.groups() == ("6", "0")
