#!/usr/bin/env python3
"""Settling times of the settle testbench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.settling import settling_time  # noqa: E402
from measure.wrdata import SimulationOutputError, read_wrdata  # noqa: E402

# The spot moves from an edge pixel to the centre, on to the other edge and
# back, so each output rises twice and falls twice by 0.845 pitch of 240 mV.
STEP = 0.98 / 1.16 * 0.24
DIRECTIONS = (1, 1, -1, -1)

# record, outputs, time of the first step, time between steps, figure
RECORDS = [("settle_fast.dat", ("axfx", "ayfy"), 20e-6, 60e-6, "fast_us"),
           ("settle_slow.dat", ("axsx", "aysy"), 30e-6, 450e-6, "slow_us")]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    results = []
    for record, names, first, spacing, figure in RECORDS:
        columns = read_wrdata(os.path.join(run, record), ["time", *names])
        time = columns["time"]
        end = first + len(DIRECTIONS) * spacing
        if time[-1] < end - 1e-9:
            raise SimulationOutputError(f"{record} ends at {time[-1] * 1e6:g} us, "
                                        f"before {end * 1e6:g} us")
        for name in names:
            for index, direction in enumerate(DIRECTIONS):
                t_step = first + index * spacing
                window = time <= t_step + spacing
                settle = settling_time(time[window], columns[name][window], t_step,
                                       direction * STEP)
                print(f"{name}: {settle * 1e6:.3f} us to 2 % after the step at "
                      f"{t_step * 1e6:g} us")
                results.append((figure, settle))

    # figures only once every step has been measured
    for figure, settle in results:
        print(f"{figure} = {settle * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, ValueError) as error:
        print(f"post_settle: {error}", file=sys.stderr)
        sys.exit(1)
