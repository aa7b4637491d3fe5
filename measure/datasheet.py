"""Figures of a finished sign-off run, read for the datasheet."""

import csv
import math
import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LOOP = re.compile(r"^loop \(0 = X, 1 = Y\) ([01]), (fast|slow) bias, (\S+) A, "
                  r"spot on column or row ([0-2])$")
SPOT = re.compile(r"^spot (\d+) ([XY]): ideal ([-+0-9.]+) pitch, code (\d+), "
                  r"error ([0-9.]+) % of pitch$")
POSITIONS = ["x0", "x1", "x2", "y0", "y1", "y2"]
CENTRE = {"x": "x1", "y": "y1"}


class RecordError(ValueError):
    """Raised when a run's record is missing, short or garbled."""


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise RecordError(f"{what} is not a number: {text!r}") from error
    if not math.isfinite(value):
        raise RecordError(f"{what} is not finite: {text!r}")
    return value


def offset_sample(text):
    """The six position offsets and the row's figure of one offset sample, in mV."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or not match.group(1).startswith("offset_mv"):
            continue
        name = match.group(1)
        key = "worst" if name == "offset_mv" else name[len("offset_mv_"):]
        if key not in POSITIONS + ["worst"]:
            raise RecordError(f"unknown offset figure {name}")
        if key in found:
            raise RecordError(f"{name} is printed twice")
        found[key] = number(match.group(2), name)
    missing = [key for key in POSITIONS + ["worst"] if key not in found]
    if missing:
        raise RecordError(f"the sample prints no offset for {', '.join(missing)}")
    return found


def three_sigma(values):
    """Three times the sample standard deviation about the mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise RecordError("a sigma needs at least two samples")
    return float(3 * np.std(values, ddof=1))


def calibrated(sample):
    """Each edge position's offset after a zero calibration with the spot centred.

    The calibration stores each axis's offset with the spot on the centre pixel
    and subtracts it from every later reading of that axis.
    """
    residual = {}
    for position in POSITIONS:
        zero = CENTRE[position[0]]
        if position != zero:
            residual[position] = sample[position] - sample[zero]
    return residual


def offset_statistics(samples):
    """3-sigma offsets of a mismatch run, before and after a zero calibration.

    Returns {"before": {position: mV}, "after": {position: mV},
    "figure": mV, "worst_before": (position, mV), "worst_after": (position, mV)},
    where "figure" is 3 sigma of the row's own figure, the signed largest of the six.
    """
    if len(samples) < 2:
        raise RecordError("a mismatch run needs at least two samples")
    before = {position: three_sigma([sample[position] for sample in samples])
              for position in POSITIONS}
    residuals = [calibrated(sample) for sample in samples]
    after = {position: three_sigma([residual[position] for residual in residuals])
             for position in residuals[0]}
    return {"before": before, "after": after,
            "figure": three_sigma([sample["worst"] for sample in samples]),
            "worst_before": largest(before), "worst_after": largest(after)}


def largest(values):
    """The entry of largest value of a {label: value} mapping, as (label, value)."""
    if not values:
        raise RecordError("nothing to compare")
    label = max(values, key=lambda key: values[key])
    return label, values[label]


def loop_margins(text, expected=16):
    """Each centroid loop case of a stability log: (axis, range, current in A, column, deg)."""
    cases = []
    pending = None
    for line in text.splitlines():
        match = LOOP.match(line.strip())
        if match:
            if pending:
                raise RecordError(f"no margin follows {pending[0]}")
            axis, speed, current, column = match.groups()
            pending = (line.strip(), "XY"[int(axis)], speed,
                       number(current, "a loop's current"), int(column))
            continue
        figure = FIGURE.match(line)
        if figure and figure.group(1) == "loop_pm_deg":
            if not pending:
                raise RecordError("a loop margin has no case before it")
            cases.append(pending[1:] + (number(figure.group(2), "loop_pm_deg"),))
            pending = None
    if pending:
        raise RecordError(f"no margin follows {pending[0]}")
    if len(cases) != expected:
        raise RecordError(f"the log holds {len(cases)} loop cases, expected {expected}")
    return cases


def channel_spots(text, spots):
    """Each spot and axis of a channel post log: (spot, axis, ideal pitch, code)."""
    found = {}
    for line in text.splitlines():
        match = SPOT.match(line.strip())
        if not match:
            continue
        spot, axis, ideal, code, _ = match.groups()
        key = (int(spot), axis)
        if key in found:
            raise RecordError(f"spot {spot} {axis} is printed twice")
        code = int(code)
        if code > 255:
            raise RecordError(f"spot {spot} {axis} has code {code}")
        found[key] = (number(ideal, "an ideal position"), code)
    expected = [(spot, axis) for spot in range(1, spots + 1) for axis in "XY"]
    missing = [f"{spot} {axis}" for spot, axis in expected if (spot, axis) not in found]
    if missing or len(found) != len(expected):
        raise RecordError(f"the log misses spots {', '.join(missing) or 'none'} "
                          f"and holds {len(found)} of {len(expected)}")
    return [(spot, axis) + found[(spot, axis)] for spot, axis in expected]


def read_dnl(path):
    """Codes and DNL in LSB from a linearity bench's dnl.csv (columns code,dnl_lsb)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not rows or [field.strip() for field in rows[0]] != ["code", "dnl_lsb"]:
        raise RecordError(f"{path} does not begin with the header code,dnl_lsb")
    codes, dnl = [], []
    for line_number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise RecordError(f"{path} line {line_number} has {len(row)} fields")
        try:
            code = int(row[0])
        except ValueError as error:
            raise RecordError(f"{path} line {line_number}: bad code {row[0]!r}") from error
        codes.append(code)
        dnl.append(number(row[1], f"{path} line {line_number}"))
    if not codes:
        raise RecordError(f"{path} has no codes")
    codes = np.array(codes)
    if np.any(codes < 0) or np.any(codes > 255) or np.any(np.diff(codes) <= 0):
        raise RecordError(f"{path} codes are not rising within 0 to 255")
    return codes, np.array(dnl)
