#!/usr/bin/env python3
"""Start-up times of the startup testbench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.centroid import (VREF, axis_sums, ideal_output, pixel_map,  # noqa: E402
                              sums_agree)
from measure.settling import final_value, startup_time  # noqa: E402
from measure.wrdata import SimulationOutputError, read_wrdata  # noqa: E402

FULL_SCALE = 0.6
BAND = 0.02 * FULL_SCALE
TOLERANCE = 0.01
CURRENT_TOLERANCE = 0.01

# A target near VREF would pass a dead amplifier, which sits there.
LEAST_DISTANCE_FROM_VREF = 0.1

# channel suffix, lit pixel, spot current, figure
CHANNELS = [("f", (0, 0), 50e-9, "fast_us"), ("s", (2, 2), 2e-9, "slow_us")]


def current_names(suffix):
    return ([f"@icol{index}{suffix}[current]" for index in range(3)]
            + [f"@irow{index}{suffix}[current]" for index in range(3)])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    names = ["time"]
    for suffix, _, _, _ in CHANNELS:
        names += [f"ax{suffix}", f"ay{suffix}"] + current_names(suffix)
    columns = read_wrdata(os.path.join(run, "startup.dat"), names)
    time = columns["time"]

    for suffix, pixel, ispot, figure in CHANNELS:
        # check the deck's currents against the spot
        columns_sum, rows_sum = axis_sums(pixel_map([pixel], ispot))
        planned = list(columns_sum) + list(rows_sum)
        for axis, start in (("X", 0), ("Y", 3)):
            applied = [abs(columns[name]) for name in current_names(suffix)[start:start + 3]]
            if not sums_agree(list(zip(*applied)), planned[start:start + 3],
                              CURRENT_TOLERANCE):
                raise SimulationOutputError(
                    f"the {axis} currents of channel {suffix} differ from a "
                    f"{ispot * 1e9:g} nA spot on pixel {pixel}")

        for axis, sums in (("x", columns_sum), ("y", rows_sum)):
            name = f"a{axis}{suffix}"
            target = ideal_output(sums)
            if abs(target - VREF) < LEAST_DISTANCE_FROM_VREF:
                raise ValueError(f"{name}'s target {target:.4f} V lies too near VREF")
            final = final_value(time, columns[name])
            print(f"{name}: spot on pixel {pixel}, ends at {final:.4f} V against "
                  f"{target:.4f} V ({(final - target) * 1e3:+.1f} mV, "
                  f"{TOLERANCE * 1e3:.0f} mV allowed)")
            start = startup_time(time, columns[name], BAND, target, TOLERANCE)
            print(f"{name}: within {BAND * 1e3:.0f} mV of its final value from the ramp's start")
            print(f"{figure} = {start * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, ValueError) as error:
        print(f"post_startup: {error}", file=sys.stderr)
        sys.exit(1)
