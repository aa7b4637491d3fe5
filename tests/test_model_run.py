"""Schedules and codes of the channel model."""

import os

import numpy as np
import pytest

from measure.centroid import ideal_position
from measure.model_run import (read_codes, spot_errors, spot_schedule, step_schedule,
                               write_schedule)
from measure.wrdata import SimulationOutputError

CASES = os.path.join(os.path.dirname(__file__), "cases")
SUMS = [[1.04, 0.06, 0.06, 0.06, 1.04, 0.06], [0.06, 0.06, 1.04, 0.06, 0.06, 1.04]]


def test_step_schedule_holds_then_moves():
    rows = step_schedule([1.0] * 6, [2.0] * 6, 5e-6, 1e-7)
    assert [row[0] for row in rows] == [0.0, 5e-6, 5.1e-6]
    assert rows[1][1:] == (1.0,) * 6 and rows[2][1:] == (2.0,) * 6


def test_step_schedule_needs_six_currents():
    with pytest.raises(ValueError):
        step_schedule([1.0] * 5, [2.0] * 6, 5e-6, 1e-7)


def test_spot_schedule_scales_each_spot(tmp_path):
    rows = spot_schedule([0.0, 20e-6], SUMS, 50e-9, 1e-7)
    assert len(rows) == 3
    assert rows[1][0] == 20e-6 and rows[1][1] == pytest.approx(52e-9)
    assert rows[2][0] == pytest.approx(20.1e-6) and rows[2][3] == pytest.approx(52e-9)
    path = tmp_path / "schedule.txt"
    write_schedule(path, rows)
    table = np.loadtxt(path)
    assert table.shape == (3, 7) and table[2, 6] == pytest.approx(52e-9)


def test_codes_are_read_in_order():
    codes = read_codes(os.path.join(CASES, "model_codes.txt"))
    assert len(codes) == 4
    assert codes[0] == (6.25e-6, "X", 41, pytest.approx(0.6972097266))
    assert codes[3][1:3] == ("Y", 127)


@pytest.mark.parametrize("name", ["model_codes_short.txt", "model_codes_axis.txt", "missing.txt"])
def test_garbled_or_missing_codes_fail(name):
    with pytest.raises(SimulationOutputError):
        read_codes(os.path.join(CASES, name))


def ideal_code(sums):
    return int(round(ideal_position(sums) * 102.4 + 127.5))


def test_spot_error_takes_the_last_code_of_each_axis_in_each_spot():
    # spot 1 holds to 20 us, spot 2 to 40 us
    first_x, first_y = ideal_code(SUMS[0][:3]), ideal_code(SUMS[0][3:])
    second_x, second_y = ideal_code(SUMS[1][:3]), ideal_code(SUMS[1][3:])
    codes = [(5e-6, "X", first_x + 30, 0.0), (8e-6, "X", first_x, 0.0),
             (12e-6, "Y", first_y + 10, 0.0),
             (25e-6, "X", second_x, 0.0), (35e-6, "Y", second_y, 0.0),
             (38e-6, "Y", second_y - 20, 0.0)]
    errors = spot_errors(codes, [0.0, 20e-6], SUMS, 40e-6)
    assert errors[(1, "X")] < 0.5
    assert errors[(1, "Y")] == pytest.approx(
        100 * abs((first_y + 10 + 0.5 - 128) / 102.4 - ideal_position(SUMS[0][3:])))
    assert errors[(2, "Y")] > 19.0


def test_spot_without_a_conversion_fails():
    codes = [(5e-6, "X", 41, 0.0), (12e-6, "Y", 41, 0.0), (25e-6, "X", 214, 0.0)]
    with pytest.raises(SimulationOutputError):
        spot_errors(codes, [0.0, 20e-6], SUMS, 40e-6)
