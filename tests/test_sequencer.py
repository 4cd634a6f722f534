import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tests/sequencer_tb.sv", "rtl/anidi_cosim.v", "rtl/sar_sequencer.sv", "rtl/lfsr16.sv"]


def test_sequencer_converts_with_an_ideal_array(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "sequencer.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0
    assert "PASS" in lines, result.stdout[-2000:]
