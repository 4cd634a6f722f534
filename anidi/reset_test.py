"""Reset test of anidi_logic in Icarus: every output known after an asynchronous reset."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from anidi.logic_bench import RTL, ROOT

TESTBENCH = "tests/reset_tb.sv"


class ResetTestError(RuntimeError):
    pass


def run(folder):
    image = Path(folder) / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Irtl", "-o", str(image), TESTBENCH, *RTL], cwd=ROOT,
                           capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed:\n{build.stderr[-2000:]}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    (Path(folder) / "reset_tb.log").write_text(result.stdout + result.stderr)
    found = re.search(r"^unknown outputs (\d+)$", result.stdout, re.M)
    checks = re.search(r"^checks (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or not found or not checks or int(checks.group(1)) == 0:
        raise ResetTestError(f"vvp did not finish the reset test:\n{(result.stdout + result.stderr)[-2000:]}")
    for line in result.stdout.splitlines():
        if line.startswith("unknown after"):
            print(line)
    return int(found.group(1))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        unknown = run(folder)
    else:
        with tempfile.TemporaryDirectory() as scratch:
            unknown = run(scratch)
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResetTestError, OSError, subprocess.SubprocessError) as problem:
        print(f"reset test: {problem}", file=sys.stderr)
        sys.exit(1)
