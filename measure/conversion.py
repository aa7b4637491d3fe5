"""Codes, conversions and steady spans read from a channel record."""

import numpy as np

from measure.wrdata import SimulationOutputError

VREFN = 0.6
VREFP = 1.2
CODES = 256
LSB = (VREFP - VREFN) / CODES


def codes(columns, names, index, threshold):
    """Code held by the bit columns `names` (most significant first) at a row."""
    if len(names) != 8:
        raise ValueError("a code has exactly eight bits")
    bits = [columns[name][index] > threshold for name in names]
    return int(sum(int(bit) << (7 - position) for position, bit in enumerate(bits)))


def segments(currents, tolerance=1e-3):
    """Index ranges over which all six currents hold still."""
    currents = np.asarray(currents, dtype=float)
    scale = np.max(np.abs(currents))
    if not scale > 0:
        raise SimulationOutputError("every photocurrent is zero")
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


def ideal_code(voltage):
    """Code of an ideal 8-bit quantiser over VREFN to VREFP."""
    return int(np.clip(np.floor((voltage - VREFN) / LSB), 0, CODES - 1))


def code_error_lsb(code, voltage):
    """Signed distance of a code's centre from the sampled input, in LSB."""
    return float(code + 0.5 - (voltage - VREFN) / LSB)


def rising_edges(signal, threshold):
    """Row indices at which a logic column first reads high."""
    high = np.asarray(signal) > threshold
    return np.flatnonzero(high[1:] & ~high[:-1]) + 1


def falling_edges(signal, threshold):
    """Row indices at which a logic column first reads low."""
    high = np.asarray(signal) > threshold
    return np.flatnonzero(~high[1:] & high[:-1]) + 1


def conversions(valid, select_x, select_y, sample, threshold):
    """One (axis, sample row, valid row) for each VALID pulse.

    The sampling instant of a conversion is the last fall of `sample` (the
    top-plate reset) before its VALID pulse, and its axis is the select that
    was on just before that instant. A pulse with no sample before it, or
    with neither or both selects on, raises.
    """
    samples = falling_edges(sample, threshold)
    found = []
    for rise in rising_edges(valid, threshold):
        earlier = samples[samples < rise]
        if earlier.size == 0:
            raise SimulationOutputError(f"VALID at row {rise} follows no sampling instant")
        instant = int(earlier[-1])
        on_x = select_x[instant - 1] > threshold
        on_y = select_y[instant - 1] > threshold
        if on_x == on_y:
            raise SimulationOutputError(
                f"the sample at row {instant} has {'both' if on_x else 'neither'} select on")
        found.append(("X" if on_x else "Y", instant, int(rise)))
    return found
