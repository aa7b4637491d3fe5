"""Centroid of a 3x3 spot and the position that a code stands for."""

import numpy as np

BACKGROUND = 0.02
LSB_PER_PITCH = 102.4
MID_CODE = 128
VREF = 0.9
VOLTS_PER_PITCH = 0.24


def pixel_map(lit, ispot):
    """Per-pixel photodiode current for a spot shared evenly by the lit pixels.

    lit is a list of (column, row) pixels. Each diode of a lit pixel gives
    ispot divided by the number of lit pixels; each diode of every other
    pixel gives BACKGROUND times ispot.
    """
    if not lit:
        raise ValueError("a spot lights at least one pixel")
    currents = np.full((3, 3), BACKGROUND * ispot)
    for column, row in lit:
        if not (0 <= column < 3 and 0 <= row < 3):
            raise ValueError(f"pixel ({column}, {row}) is outside the 3x3 cell")
        currents[column, row] = 0.0
    for column, row in lit:
        currents[column, row] += ispot / len(lit)
    return currents


def axis_sums(currents):
    """Column sums (X) and row sums (Y) of a pixel map indexed [column, row]."""
    currents = np.asarray(currents, dtype=float)
    return currents.sum(axis=1), currents.sum(axis=0)


def ideal_position(sums):
    """Intensity-weighted centroid in pitch of three sums at -1, 0 and +1."""
    sums = np.asarray(sums, dtype=float)
    if sums.shape != (3,):
        raise ValueError("an axis has exactly three sums")
    total = sums.sum()
    if not total > 0:
        raise ValueError("an axis needs a positive total current")
    return float((sums[2] - sums[0]) / total)


def ideal_output(sums):
    """Amplifier output of an ideal channel for three sums (V).

    The ladder taps lie 15 mV apart and the amplifier's gain to VREF is 16,
    so the output moves 0.24 V a pitch from VREF.
    """
    return VREF + VOLTS_PER_PITCH * ideal_position(sums)


def sums_agree(applied, planned, tolerance=0.01):
    """Whether every applied sum lies within tolerance x the planned total of its plan."""
    applied = np.asarray(applied, dtype=float)
    planned = np.asarray(planned, dtype=float)
    if applied.shape[-1:] != planned.shape or planned.ndim != 1:
        raise ValueError("the applied and planned sums differ in number")
    if not planned.sum() > 0:
        raise ValueError("the plan needs a positive total current")
    return bool(np.all(np.abs(applied - planned) <= tolerance * planned.sum()))


def code_position(code):
    """Position in pitch that an 8-bit code stands for."""
    code = np.asarray(code)
    if np.any((code < 0) | (code > 255)):
        raise ValueError("a code lies in 0 to 255")
    return (code + 0.5 - MID_CODE) / LSB_PER_PITCH


def error_pct(code, ideal):
    """Distance of a code's position from the ideal, in % of pitch."""
    return float(100.0 * abs(code_position(code) - ideal))


def worst(errors):
    """Largest entry of a {label: error} mapping, as (label, error)."""
    if not errors:
        raise ValueError("no errors to compare")
    label = max(errors, key=lambda key: errors[key])
    return label, errors[label]
