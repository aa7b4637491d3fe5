#!/usr/bin/env python3
"""Settling times of the settle testbench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.settling import settling_time  # noqa: E402
from measure.wrdata import SimulationOutputError, read_wrdata  # noqa: E402

# The spot moves from an edge pixel to the centre, so each output rises by
# 0.845 pitch of 240 mV.
STEP = 0.98 / 1.16 * 0.24

# output, step time, figure
CASES = [("axfx", 20e-6, "fast_us"), ("ayfy", 20e-6, "fast_us"),
         ("axsx", 30e-6, "slow_us"), ("aysy", 30e-6, "slow_us")]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    columns = read_wrdata(os.path.join(run, "settle.dat"),
                          ["time"] + [name for name, _, _ in CASES])
    for name, t_step, figure in CASES:
        print(f"{name}: 2 % settling after the step at {t_step * 1e6:g} us")
        settle = settling_time(columns["time"], columns[name], t_step, STEP)
        print(f"{figure} = {settle * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, ValueError) as error:
        print(f"post_settle: {error}", file=sys.stderr)
        sys.exit(1)
