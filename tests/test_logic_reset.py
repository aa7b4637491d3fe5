"""Controller outputs defined in reset, in Icarus."""

import subprocess

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_no_output_unknown_after_reset(tmp_path):
    program = tmp_path / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program),
                    str(ROOT / "tests" / "logic" / "reset_tb.sv"),
                    str(ROOT / "rtl" / "sar_ctrl.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                            check=True)
    print(result.stdout)
    counts = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(counts) == 1
    assert int(counts[0].split("=")[1]) == 0
