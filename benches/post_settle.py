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

# record, outputs, step time, figure
RECORDS = [("settle_fast.dat", ("axfx", "ayfy"), 20e-6, "fast_us"),
           ("settle_slow.dat", ("axsx", "aysy"), 30e-6, "slow_us")]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    for record, names, t_step, figure in RECORDS:
        columns = read_wrdata(os.path.join(run, record), ["time", *names])
        for name in names:
            print(f"{name}: 2 % settling after the step at {t_step * 1e6:g} us")
            settle = settling_time(columns["time"], columns[name], t_step, STEP)
            print(f"{figure} = {settle * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, ValueError) as error:
        print(f"post_settle: {error}", file=sys.stderr)
        sys.exit(1)
