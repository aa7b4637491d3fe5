#!/usr/bin/env python3
"""Centroid error of the channel testbench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.centroid import error_pct, ideal_position, worst  # noqa: E402
from measure.wrdata import SimulationOutputError, read_wrdata  # noqa: E402

CURRENTS = ["@icol0[current]", "@icol1[current]", "@icol2[current]",
            "@irow0[current]", "@irow1[current]", "@irow2[current]"]
BITS_X = [f"cx{bit}" for bit in range(7, -1, -1)]
BITS_Y = [f"cy{bit}" for bit in range(7, -1, -1)]
MIN_VALID = 4


def codes(columns, names, index, threshold):
    bits = [columns[name][index] > threshold for name in names]
    return int(sum(int(bit) << (7 - position) for position, bit in enumerate(bits)))


def segments(currents, tolerance=1e-3):
    """Index ranges over which all six currents hold still."""
    scale = np.max(np.abs(currents))
    steady = np.all(np.abs(np.diff(currents, axis=0)) <= tolerance * scale, axis=1)
    ranges, start = [], 0
    for index, still in enumerate(steady):
        if not still:
            if index > start:
                ranges.append((start, index))
            start = index + 1
    if len(steady) > start:
        ranges.append((start, len(steady)))
    return ranges


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["time"] + CURRENTS + BITS_X + BITS_Y + ["valid"]
    columns = read_wrdata(os.path.join(run, "channel.dat"), names)

    currents = np.column_stack([columns[name] for name in CURRENTS])
    valid = columns["valid"] > vdd / 2
    rises = np.flatnonzero(valid[1:] & ~valid[:-1]) + 1
    threshold = vdd / 2

    errors = {}
    spans = [span for span in segments(currents) if span[1] - span[0] > 20]
    if not spans:
        raise SimulationOutputError("no steady spot in channel.dat")
    for number, (first, last) in enumerate(spans, start=1):
        count = np.count_nonzero((rises > first) & (rises <= last))
        if count < MIN_VALID:
            raise SimulationOutputError(
                f"spot {number} saw {count} VALID pulses, fewer than {MIN_VALID}")
        sums = np.abs(currents[last - 1])
        for axis, bits, part in (("X", BITS_X, sums[:3]), ("Y", BITS_Y, sums[3:])):
            ideal = ideal_position(part)
            code = codes(columns, bits, last - 1, threshold)
            errors[(number, axis)] = error_pct(code, ideal)
            print(f"spot {number} {axis}: ideal {ideal:+.4f} pitch, code {code}, "
                  f"error {errors[(number, axis)]:.2f} % of pitch")

    (number, axis), figure = worst(errors)
    print(f"worst: spot {number} {axis}")
    print(f"error_pct = {figure:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, KeyError, ValueError) as error:
        print(f"post_channel: {error}", file=sys.stderr)
        sys.exit(1)
