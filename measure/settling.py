"""Settling time of a step response."""

import numpy as np

from measure.wrdata import SimulationOutputError


def checked_record(time, value):
    """Arrays of a record, which must be long enough and move forward in time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 10:
        raise SimulationOutputError("the record is too short or misshapen")
    if np.any(np.diff(time) <= 0):
        raise SimulationOutputError("the record's time does not increase")
    return time, value


def step_levels(time, value, t_step, expected, tail=0.1, tolerance=0.25):
    """Level before t_step, final level and the tail's start of a checked step.

    The final value is the mean over the last `tail` share of the record after
    t_step, and the step is measured from the value just before t_step. A step
    whose sign differs from `expected` or whose size is more than `tolerance`
    of it away, a record that still moves in that tail, or one that does not
    reach past t_step raises.
    """
    time, value = checked_record(time, value)
    if not time[0] < t_step < time[-1]:
        raise SimulationOutputError("the step lies outside the record")
    if not expected:
        raise ValueError("the expected step must not be zero")

    before = np.interp(t_step, time, value)
    tail_start = time[-1] - tail * (time[-1] - t_step)
    tail_values = value[time >= tail_start]
    final = tail_values.mean()
    step = final - before
    if step * expected <= 0 or abs(step - expected) > tolerance * abs(expected):
        raise SimulationOutputError(
            f"the output stepped by {step * 1e3:+.3f} mV, expected {expected * 1e3:+.1f} mV")
    if np.ptp(tail_values) > 0.01 * abs(step):
        raise SimulationOutputError("the output still moves at the end of the record")
    return before, final, tail_start


def settling_time(time, value, t_step, expected, band=0.02, tail=0.1, tolerance=0.25):
    """Time from t_step until value stays within band x step of its final value.

    The step is checked as step_levels does, and a record still outside the
    band within its tail raises.
    """
    time, value = checked_record(time, value)
    before, final, tail_start = step_levels(time, value, t_step, expected, tail, tolerance)
    if np.ptp(value[time >= tail_start]) > 0.5 * band * abs(final - before):
        raise SimulationOutputError("the output still moves at the end of the record")
    return time_in_band(time, value, t_step, band * abs(final - before), final, tail_start)


def overshoot(time, value, t_step, expected, tail=0.1, tolerance=0.25):
    """How far value passes its final level after t_step, in the step's direction.

    The step is checked as step_levels does. A response that never passes
    its final level gives zero; a falling step's undershoot counts as
    positive.
    """
    time, value = checked_record(time, value)
    _, final, _ = step_levels(time, value, t_step, expected, tail, tolerance)
    after = value[time > t_step]
    return float(max(0.0, np.max(np.sign(expected) * (after - final))))


def time_in_band(time, value, t_start, width, final, tail_start):
    """Time from t_start until value stays within width of final."""
    outside = (time >= t_start) & (np.abs(value - final) > width)
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last + 1 >= time.size or time[last + 1] >= tail_start:
        raise SimulationOutputError("the output had not settled before the end of the record")

    # interpolate the last crossing into the band
    distance = np.abs(value[last:last + 2] - final)
    fraction = (distance[0] - width) / (distance[0] - distance[1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - t_start)


def final_value(time, value, tail=0.1):
    """Mean of value over the last `tail` share of the record."""
    time, value = checked_record(time, value)
    tail_start = time[-1] - tail * (time[-1] - time[0])
    return float(value[time >= tail_start].mean())


def startup_time(time, value, width, target, tolerance, tail=0.1):
    """Time from the record's start until value stays within width of its final value.

    The final value is the mean over the last `tail` share of the record. A
    final value more than `tolerance` from `target`, or a record that still
    moves by more than half the width in its tail, raises.
    """
    time, value = checked_record(time, value)
    if not width > 0:
        raise ValueError("the band needs a positive width")

    tail_start = time[-1] - tail * (time[-1] - time[0])
    tail_values = value[time >= tail_start]
    final = final_value(time, value, tail)
    if abs(final - target) > tolerance:
        raise SimulationOutputError(
            f"the output ends at {final:.4f} V, more than {tolerance * 1e3:.0f} mV "
            f"from {target:.4f} V")
    if np.ptp(tail_values) > 0.5 * width:
        raise SimulationOutputError("the output still moves at the end of the record")
    return time_in_band(time, value, time[0], width, final, tail_start)


def agreement_pct(model, reference):
    """Distance of a model's time from the reference time, in % of the reference."""
    if not (model > 0 and reference > 0):
        raise ValueError("both times must be positive")
    return float(100.0 * abs(model - reference) / reference)
