#!/usr/bin/env python3
"""Centroid and converter error of the channel testbench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.centroid import error_pct, ideal_position, worst  # noqa: E402
from measure.conversion import (code_error_lsb, codes, conversions,  # noqa: E402
                                ideal_code, segments)
from measure.wrdata import SimulationOutputError, read_wrdata  # noqa: E402
from tools.channel_spots import schedule  # noqa: E402

CURRENTS = ["@icol0[current]", "@icol1[current]", "@icol2[current]",
            "@irow0[current]", "@irow1[current]", "@irow2[current]"]
BITS = {"X": [f"cx{bit}" for bit in range(7, -1, -1)],
        "Y": [f"cy{bit}" for bit in range(7, -1, -1)]}
OUTPUTS = {"X": "xdut.ax", "Y": "xdut.ay"}
LOGIC = ["valid", "xdut.rsttop", "xdut.selx", "xdut.sely"]
SHARE_TOLERANCE = 0.01
MAX_CODE_ERROR = 1


def spot_of(time, times, stop):
    """Index of the scheduled spot that holds at a time, or None."""
    if not 0 <= time < stop:
        return None
    return int(np.searchsorted(times, time, side="right")) - 1


def evaluate(columns, vdd, times, sums, stop):
    """Print every conversion and return (error_pct, conv_error_lsb)."""
    threshold = vdd / 2
    time = columns["time"]
    currents = np.column_stack([np.abs(columns[name]) for name in CURRENTS])
    found = conversions(columns["valid"], columns["xdut.selx"], columns["xdut.sely"],
                        columns["xdut.rsttop"], threshold)

    # keep the last conversion of each axis within each spot
    latest = {}
    converter = {}
    for axis, instant, rise in found:
        sampled = columns[OUTPUTS[axis]][instant - 1]
        code = codes(columns, BITS[axis], min(rise + 2, time.size - 1), threshold)
        expected = ideal_code(sampled)
        print(f"{axis} sampled at {time[instant] * 1e6:.3f} us: {sampled:.5f} V, "
              f"code {code}, ideal {expected}")
        if abs(code - expected) > MAX_CODE_ERROR:
            raise SimulationOutputError(
                f"{axis} code {code} at {time[instant] * 1e6:.3f} us is more than "
                f"{MAX_CODE_ERROR} LSB from the ideal {expected}")
        converter[(axis, instant)] = code_error_lsb(code, sampled)
        spot = spot_of(time[instant], times, stop)
        if spot is not None:
            latest[(spot, axis)] = (instant, code)
    if not converter:
        raise SimulationOutputError("no VALID pulse in channel.dat")

    # every scheduled spot, both axes, with the currents it was meant to have
    steady = segments(currents)
    errors = {}
    for spot, planned in enumerate(sums):
        for axis in ("X", "Y"):
            if (spot, axis) not in latest:
                raise SimulationOutputError(f"spot {spot + 1} has no valid {axis} code")
            instant, code = latest[(spot, axis)]
            if not any(first < instant - 1 and instant < last for first, last in steady):
                raise SimulationOutputError(
                    f"spot {spot + 1} {axis} was sampled while the currents moved")
            applied = currents[instant]
            planned_share = np.asarray(planned) / np.sum(planned)
            if not np.sum(applied) > 0:
                raise SimulationOutputError(f"spot {spot + 1} has no photocurrent")
            if np.max(np.abs(applied / np.sum(applied) - planned_share)) > SHARE_TOLERANCE:
                raise SimulationOutputError(
                    f"spot {spot + 1} {axis} was sampled with currents other than scheduled")
            part = applied[:3] if axis == "X" else applied[3:]
            ideal = ideal_position(part)
            errors[(spot + 1, axis)] = error_pct(code, ideal)
            print(f"spot {spot + 1} {axis}: ideal {ideal:+.4f} pitch, code {code}, "
                  f"error {errors[(spot + 1, axis)]:.2f} % of pitch")

    (spot, axis), figure = worst(errors)
    print(f"worst centroid: spot {spot} {axis}")
    (axis, instant), _ = worst({key: abs(value) for key, value in converter.items()})
    print(f"worst conversion: {axis} sampled at {time[instant] * 1e6:.3f} us")
    return figure, abs(converter[(axis, instant)])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = (["time"] + CURRENTS + BITS["X"] + BITS["Y"] + LOGIC
             + list(OUTPUTS.values()))
    columns = read_wrdata(os.path.join(run, "channel.dat"), names)
    times, sums, stop = schedule()
    figure, converter = evaluate(columns, vdd, times, sums, stop)
    print(f"conv_error_lsb = {converter:.3f}")
    print(f"error_pct = {figure:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, KeyError, ValueError) as error:
        print(f"post_channel: {error}", file=sys.stderr)
        sys.exit(1)
