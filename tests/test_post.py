"""Post scripts on short written records, good and dead."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def post(tmp_path, script, case, record):
    cases = case if isinstance(case, dict) else {record: case}
    for name, source in cases.items():
        shutil.copy(CASES / source, tmp_path / name)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures.setdefault(name, []).append(float(value))
    return result.returncode, figures


def test_records_are_current(tmp_path):
    for path in CASES.glob("*.dat"):
        shutil.copy(path, tmp_path / path.name)
    subprocess.run([sys.executable, str(CASES / "make_records.py")], check=True,
                   capture_output=True)
    for path in CASES.glob("*.dat"):
        assert path.read_bytes() == (tmp_path / path.name).read_bytes(), path.name


def settle_cases(case):
    return {f"settle_{name}.dat": f"settle_{name}_{case}.dat" for name in ("fast", "slow")}


def test_settle_known_answer(tmp_path):
    code, figures = post(tmp_path, "post_settle.py", settle_cases("good"), None)
    assert code == 0
    # 2 % band of a single pole: tau ln 50, four steps on each of two outputs
    assert figures["fast_us"] == pytest.approx([3.912] * 8, rel=0.03)
    assert figures["slow_us"] == pytest.approx([78.24] * 8, rel=0.03)


@pytest.mark.parametrize("case", ["tiny", "wrong_sign", "third_reversed", "short"])
def test_settle_dead_fails(tmp_path, case):
    code, figures = post(tmp_path, "post_settle.py", settle_cases(case), None)
    assert code != 0
    assert "fast_us" not in figures


def test_settle_slow_record_missing_fails(tmp_path):
    cases = settle_cases("good")
    del cases["settle_slow.dat"]
    code, figures = post(tmp_path, "post_settle.py", cases, None)
    assert code != 0
    assert "slow_us" not in figures


def test_startup_known_answer(tmp_path):
    code, figures = post(tmp_path, "post_startup.py", "startup_good.dat", "startup.dat")
    assert code == 0
    # 12 mV band around the corner spots' outputs: tau ln(final / 12 mV)
    assert figures["fast_us"] == pytest.approx([5 * math.log(0.69724 / 0.012)] * 2, rel=0.03)
    assert figures["slow_us"] == pytest.approx([30 * math.log(1.10276 / 0.012)] * 2, rel=0.03)


@pytest.mark.parametrize("case", ["startup_dead.dat", "startup_stuck.dat",
                                  "startup_mirrored.dat", "startup_centred.dat",
                                  "startup_garbled.dat"])
def test_startup_dead_fails(tmp_path, case):
    code, figures = post(tmp_path, "post_startup.py", case, "startup.dat")
    assert code != 0
    assert not figures


def test_startup_slow_channel_dead_fails(tmp_path):
    code, figures = post(tmp_path, "post_startup.py", "startup_slow_dead.dat", "startup.dat")
    assert code != 0
    assert "slow_us" not in figures


def test_startup_missing_record_fails(tmp_path):
    code, figures = post(tmp_path, "post_startup.py", {}, None)
    assert code != 0
    assert not figures


def test_channel_known_answer(tmp_path):
    code, figures = post(tmp_path, "post_channel.py", "channel_good.dat", "channel.dat")
    assert code == 0
    # a centred spot sits on the 127/128 edge: half a code, 0.5 / 102.4 pitch
    assert figures["error_pct"] == [pytest.approx(0.4883, abs=1e-3)]
    assert figures["conv_error_lsb"] == [pytest.approx(0.5, abs=1e-3)]


@pytest.mark.parametrize("case", ["channel_two_spots.dat", "channel_codes_off.dat"])
def test_channel_dead_fails(tmp_path, case):
    code, figures = post(tmp_path, "post_channel.py", case, "channel.dat")
    assert code != 0
    assert "error_pct" not in figures


def test_channel_missing_record_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_channel.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
