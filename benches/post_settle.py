#!/usr/bin/env python3
"""Settling times of the settle testbench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.settling import settling_time  # noqa: E402
from measure.wrdata import SimulationOutputError, read_wrdata  # noqa: E402

# output, step time, figure
CASES = [("axfx", 20e-6, "fast_us"), ("ayfy", 20e-6, "fast_us"),
         ("axsx", 30e-6, "slow_us"), ("aysy", 30e-6, "slow_us")]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    columns = read_wrdata(os.path.join(run, "settle.dat"),
                          ["time"] + [name for name, _, _ in CASES])
    for name, t_step, figure in CASES:
        settle = settling_time(columns["time"], columns[name], t_step)
        print(f"{name}: 2 % settling after the step at {t_step * 1e6:g} us")
        print(f"{figure} = {settle * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationOutputError as error:
        print(f"post_settle: {error}", file=sys.stderr)
        sys.exit(1)
