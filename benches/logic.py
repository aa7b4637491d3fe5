#!/usr/bin/env python3
"""Controller testbenches in Icarus: the channel model's codes, and the reset test."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_runs  # noqa: E402
from measure.counts import CountError, read_counts  # noqa: E402

CONTROLLER = os.path.join(ROOT, "rtl", "sar_ctrl.sv")
MODEL = os.path.join(ROOT, "model", "channel_model.sv")
TESTS = os.path.join(ROOT, "tests", "logic")

# Silence the comparator and the loop, so that every code is the ideal quantisation
# of v_sampled. The model integrates at half a clock here, which keeps the run near
# half a minute; its settling is judged by the model bench, not by this one.
QUIET = {"comp_offset_v": 0.0, "comp_noise_v": 0.0, "loop_noise_v": 0.0, "seed": 1,
         "step_ns": 312.5}


def model_arguments(folder):
    """Plusargs of the model at tt with the nominal DAC, whose weights go into folder."""
    weights = os.path.join(folder, "dac_weights_nominal.txt")
    model_runs.write_weights(weights, model_runs.NOMINAL_WEIGHTS)
    return model_runs.plusargs(dict(model_runs.TYPICAL, **QUIET)) + [f"+dac_weights={weights}"]


class BenchError(RuntimeError):
    pass


def simulate(name, sources, arguments, folder):
    """Compile and run one testbench, and return its log."""
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"{os.path.relpath(path, ROOT)} is missing")
    program = os.path.join(folder, f"{name}.vvp")
    print(f"logic: compiling {name}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", program, *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")

    print(f"logic: running {name}", flush=True)
    run = subprocess.run(["vvp", "-n", program, *arguments], capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped with status {run.returncode} on {name}:\n{log}")
    return log


def echo(log, names):
    """Print a testbench's log, less the count lines that this script prints itself."""
    for line in log.splitlines():
        if not any(line.strip().startswith(f"{name} =") for name in names):
            print(f"  {line}")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    os.makedirs(folder, exist_ok=True)
    try:
        channel = simulate("channel_tb",
                           [os.path.join(TESTS, "channel_tb.sv"), MODEL, CONTROLLER],
                           model_arguments(folder), folder)
        echo(channel, ["failures", "checked"])
        channel_counts = read_counts(channel, ["failures", "checked"])

        reset = simulate("reset_tb", [os.path.join(TESTS, "reset_tb.sv"), CONTROLLER], [],
                         folder)
        echo(reset, ["unknown_outputs"])
        reset_counts = read_counts(reset, ["unknown_outputs"])
    except (BenchError, CountError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {channel_counts['failures']}")
    print(f"checked = {channel_counts['checked']}")
    print(f"unknown_outputs = {reset_counts['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
