"""Known answers for the centroid measurements."""

import numpy as np
import pytest

from measure.centroid import (axis_sums, code_position, error_pct, ideal_output,
                              ideal_position, pixel_map, sums_agree, worst)


def test_edge_pixel_reads_inward():
    columns, rows = axis_sums(pixel_map([(0, 1)], 50e-9))
    assert ideal_position(columns) == pytest.approx(-0.98 / 1.16, abs=1e-12)
    assert ideal_position(columns) == pytest.approx(-0.845, abs=1e-3)
    assert ideal_position(rows) == pytest.approx(0.0, abs=1e-12)


def test_right_edge_has_positive_sign():
    columns, _ = axis_sums(pixel_map([(2, 0)], 1.0))
    assert ideal_position(columns) == pytest.approx(+0.845, abs=1e-3)


def test_split_spot_shares_current():
    currents = pixel_map([(0, 0), (1, 0)], 1.0)
    assert currents[0, 0] == pytest.approx(0.5)
    assert currents[2, 2] == pytest.approx(0.02)
    columns, rows = axis_sums(currents)
    assert columns == pytest.approx([0.54, 0.54, 0.06])
    assert ideal_position(columns) == pytest.approx(-0.48 / 1.14)
    assert rows == pytest.approx([1.02, 0.06, 0.06])
    assert ideal_position(rows) == pytest.approx(-0.96 / 1.14)


def test_code_edges():
    assert code_position(128) == pytest.approx(0.5 / 102.4)
    assert code_position(127) == pytest.approx(-0.5 / 102.4)
    assert code_position(230) == pytest.approx(102.5 / 102.4)
    with pytest.raises(ValueError):
        code_position(256)
    with pytest.raises(ValueError):
        code_position(-1)


def test_error_in_percent_of_pitch():
    # code 215 stands for +0.8545 pitch
    assert error_pct(215, 0.845) == pytest.approx(100 * abs(87.5 / 102.4 - 0.845))
    assert error_pct(128, 0.0) == pytest.approx(0.488, abs=1e-3)
    assert error_pct(40, 0.0) == pytest.approx(100 * 87.5 / 102.4)


def test_worst_in_both_orders():
    assert worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    with pytest.raises(ValueError):
        worst({})


def test_bad_spots_fail():
    with pytest.raises(ValueError):
        pixel_map([], 1.0)
    with pytest.raises(ValueError):
        pixel_map([(3, 0)], 1.0)
    with pytest.raises(ValueError):
        ideal_position(np.zeros(3))
    with pytest.raises(ValueError):
        ideal_position([1.0, 2.0])


def test_corner_spots_sit_0_2_volts_from_vref():
    columns, rows = axis_sums(pixel_map([(0, 0)], 50e-9))
    assert ideal_output(columns) == pytest.approx(0.9 - 0.24 * 0.98 / 1.16, abs=1e-12)
    assert ideal_output(rows) == pytest.approx(0.6972, abs=1e-4)
    columns, rows = axis_sums(pixel_map([(2, 2)], 2e-9))
    assert ideal_output(columns) == pytest.approx(1.1028, abs=1e-4)
    assert ideal_output(axis_sums(pixel_map([(1, 1)], 1.0))[0]) == pytest.approx(0.9)


def test_sums_agree_within_the_tolerance():
    planned = [52e-9, 3e-9, 3e-9]
    assert sums_agree(planned, planned)
    assert sums_agree([[52.5e-9, 3e-9, 3e-9]] * 4, planned)
    assert not sums_agree([52e-9, 3e-9, 3.7e-9], planned)
    assert not sums_agree([3e-9, 52e-9, 3e-9], planned)
    assert not sums_agree([3e-9, 3e-9, 52e-9], planned)


def test_sums_agree_refuses_a_bad_plan():
    with pytest.raises(ValueError):
        sums_agree([1.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        sums_agree([0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
