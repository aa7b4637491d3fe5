"""The real-number channel model in Icarus."""

import os
import subprocess
import sys

import numpy as np
import pytest

from measure.conversion import ideal_code
from measure.linearity import dnl_from_codes, worst_dnl
from measure.model_run import read_codes, spot_schedule, write_schedule

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_runs  # noqa: E402

# the model at tt, quiet, at its usual step
QUIET = {"comp_offset_v": 0.0, "comp_noise_v": 0.0, "loop_noise_v": 0.0, "seed": 1, "step_ns": 10}
SOURCES = [os.path.join(ROOT, "model", "channel_model.sv"), os.path.join(ROOT, "rtl", "sar_ctrl.sv")]
SPOTS = [[1.04, 0.06, 0.06, 0.06, 1.04, 0.06], [0.06, 0.06, 1.04, 0.54, 0.54, 0.06],
         [0.06, 1.04, 0.06, 0.06, 0.06, 1.04]]


def compile_bench(tmp_path, top):
    program = str(tmp_path / f"{top}.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", program,
                    os.path.join(ROOT, "benches", f"{top}.sv")] + SOURCES, check=True)
    return program


def run(program, arguments, cwd, weights="dac_weights_nominal.txt"):
    model = model_runs.plusargs(dict(model_runs.TYPICAL, **QUIET))
    if weights:
        model.append(f"+dac_weights={os.path.join(CASES, weights)}")
    result = subprocess.run(["vvp", "-n", program] + model + arguments, cwd=cwd,
                            capture_output=True, text=True)
    print(result.stdout)
    return result


def test_codes_are_the_ideal_quantisation_of_the_held_input(tmp_path):
    program = compile_bench(tmp_path, "model_tb")
    write_schedule(tmp_path / "spots.txt", spot_schedule([0.0, 46.5e-6, 66.5e-6], SPOTS, 50e-9, 1e-7))
    result = run(program, ["+currents=spots.txt", "+stop_us=90", "+record_ns=20",
                           "+codes=codes.txt"], tmp_path)
    assert result.returncode == 0
    codes = read_codes(tmp_path / "codes.txt")
    assert len(codes) >= 6
    for _, _, code, held in codes:
        assert code == ideal_code(held)
    # the last X code is the edge spot on column 2, near +0.845 pitch (code 214)
    last_x = [code for _, axis, code, _ in codes if axis == "X"][-1]
    assert abs(last_x - 214) <= 3


def ramp_dnl(tmp_path, weights):
    program = compile_bench(tmp_path, "model_ramp_tb")
    span_us = 8 * 264 * 10
    arguments = ["+codes=ramp.txt", f"+span_us={span_us}", "+start_v=0.5906", "+stop_v=1.2094"]
    result = run(program, arguments, tmp_path, weights)
    assert result.returncode == 0
    return dnl_from_codes(np.loadtxt(tmp_path / "ramp.txt", dtype=int), least_hits=4)


def test_nominal_converter_has_no_dnl(tmp_path):
    code, value = worst_dnl(ramp_dnl(tmp_path, "dac_weights_nominal.txt"))
    assert abs(value) <= 0.13


def test_msb_one_unit_short_misses_code_127(tmp_path):
    dnl = ramp_dnl(tmp_path, "dac_weights_msb_short.txt")
    assert worst_dnl(dnl)[0] == 127
    assert dnl[127] == pytest.approx(-1.0, abs=0.13)


def test_garbled_weights_stop_the_model(tmp_path):
    program = compile_bench(tmp_path, "model_ramp_tb")
    result = run(program, ["+codes=ramp.txt", "+span_us=100", "+start_v=0.59", "+stop_v=1.21"],
                 tmp_path, "dac_weights_garbled.txt")
    assert result.returncode != 0 or "holds no positive weight" in result.stdout
    assert "holds no positive weight" in result.stdout


@pytest.mark.parametrize("missing", ["kappa", "c_drain_f", "step_ns", "dac_weights"])
def test_a_missing_plusarg_stops_the_model(tmp_path, missing):
    program = compile_bench(tmp_path, "model_tb")
    write_schedule(tmp_path / "spots.txt", spot_schedule([0.0], SPOTS[:1], 50e-9, 1e-7))
    arguments = ["+currents=spots.txt", "+stop_us=5", "+record_ns=20"]
    model = model_runs.plusargs(dict(model_runs.TYPICAL, **QUIET))
    model.append(f"+dac_weights={os.path.join(CASES, 'dac_weights_nominal.txt')}")
    kept = [argument for argument in model if not argument.startswith(f"+{missing}=")]
    assert len(kept) == len(model) - 1
    result = subprocess.run(["vvp", "-n", program] + kept + arguments, cwd=tmp_path,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0
    assert f"no +{missing}= given" in result.stdout
