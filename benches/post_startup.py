#!/usr/bin/env python3
"""Start-up times of the startup testbench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.settling import startup_time  # noqa: E402
from measure.wrdata import SimulationOutputError, read_wrdata  # noqa: E402

FULL_SCALE = 0.6
BAND = 0.02 * FULL_SCALE

# The spot is on the centre pixel, so each output ends near VREF; 50 mV is
# 0.2 pitch.
TARGET = 0.9
TOLERANCE = 0.05
CASES = [("axf", "fast_us"), ("ayf", "fast_us"), ("axs", "slow_us"), ("ays", "slow_us")]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    columns = read_wrdata(os.path.join(run, "startup.dat"), ["time"] + [name for name, _ in CASES])
    for name, figure in CASES:
        print(f"{name}: within {BAND * 1e3:.0f} mV of its final value from the ramp's start")
        start = startup_time(columns["time"], columns[name], BAND, TARGET, TOLERANCE)
        print(f"{figure} = {start * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, ValueError) as error:
        print(f"post_startup: {error}", file=sys.stderr)
        sys.exit(1)
