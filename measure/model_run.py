"""Photocurrent schedules for the channel model and the codes that it converts."""

import numpy as np

from measure.centroid import error_pct, ideal_position
from measure.wrdata import SimulationOutputError

AXES = ("X", "Y")


def step_schedule(before, after, t_step, edge):
    """Rows (time, six currents) of a step from one set of currents to another."""
    if len(before) != 6 or len(after) != 6:
        raise ValueError("a schedule row holds six currents")
    return [(0.0, *before), (t_step, *before), (t_step + edge, *after)]


def spot_schedule(times, sums, ispot, edge):
    """Rows of a spot schedule: each spot's six sums times ispot, held from its time on."""
    if len(times) != len(sums) or not times:
        raise ValueError("every spot needs a time and its sums")
    rows = [(0.0, *(ispot * np.asarray(sums[0], dtype=float)))]
    for index in range(1, len(times)):
        rows.append((times[index], *(ispot * np.asarray(sums[index - 1], dtype=float))))
        rows.append((times[index] + edge, *(ispot * np.asarray(sums[index], dtype=float))))
    return rows


def write_schedule(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def read_codes(path):
    """Conversions logged by the model testbench: (sample time, axis, code, held input)."""
    found = []
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SimulationOutputError(f"cannot read {path}: {error}") from error
    for number, fields in enumerate(lines, start=1):
        try:
            time, axis, code, held = float(fields[0]), fields[1], int(fields[2]), float(fields[3])
        except (IndexError, ValueError) as error:
            raise SimulationOutputError(f"{path} line {number} is garbled") from error
        if len(fields) != 4 or axis not in AXES or not 0 <= code <= 255:
            raise SimulationOutputError(f"{path} line {number} is garbled")
        found.append((time, axis, code, held))
    if not found:
        raise SimulationOutputError(f"{path} holds no conversion")
    return found


def spot_errors(conversions, times, sums, stop):
    """Centroid error in % of pitch of the last conversion of each axis within each spot.

    A spot holds from its time to the next spot's (the last one to stop). A
    spot with no conversion of an axis sampled inside it raises.
    """
    bounds = list(times[1:]) + [stop]
    errors = {}
    for spot, (start, end) in enumerate(zip(times, bounds)):
        for axis in AXES:
            inside = [code for time, name, code, _ in conversions
                      if name == axis and start < time < end]
            if not inside:
                raise SimulationOutputError(f"spot {spot + 1} has no {axis} conversion")
            part = sums[spot][:3] if axis == "X" else sums[spot][3:]
            errors[(spot + 1, axis)] = error_pct(inside[-1], ideal_position(part))
    return errors
