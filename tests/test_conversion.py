"""Known answers for the code, conversion and span readers."""

import numpy as np
import pytest

from measure.conversion import (LSB, code_error_lsb, codes, conversions, falling_edges,
                                ideal_code, rising_edges, segments)
from measure.wrdata import SimulationOutputError

NAMES = [f"b{bit}" for bit in range(7, -1, -1)]


def bit_columns(pattern):
    return {name: np.array([1.8 if mark == "1" else 0.0]) for name, mark in zip(NAMES, pattern)}


def test_msb_alone_reads_128():
    assert codes(bit_columns("10000000"), NAMES, 0, 0.9) == 128


def test_lsb_alone_reads_1():
    assert codes(bit_columns("00000001"), NAMES, 0, 0.9) == 1


def test_unequal_bits_read_in_order():
    columns = bit_columns("11010110")
    assert codes(columns, NAMES, 0, 0.9) == 214
    assert codes(columns, NAMES[::-1], 0, 0.9) == 0b01101011


def test_code_needs_eight_bits():
    with pytest.raises(ValueError):
        codes(bit_columns("1000000"), NAMES[:7], 0, 0.9)


def test_ideal_code_edges():
    assert ideal_code(0.9) == 128
    assert ideal_code(0.9 - 0.1 * LSB) == 127
    assert ideal_code(1.1028) == 214
    assert ideal_code(0.5) == 0
    assert ideal_code(1.3) == 255


def test_code_error_sign():
    assert code_error_lsb(128, 0.9 + 0.5 * LSB) == pytest.approx(0.0)
    assert code_error_lsb(130, 0.9 + 0.5 * LSB) == pytest.approx(2.0)
    assert code_error_lsb(126, 0.9 + 0.5 * LSB) == pytest.approx(-2.0)


def test_segments_split_at_every_change():
    currents = np.ones((30, 6))
    currents[10:, 0] = 2.0
    currents[20:, 3] = 0.5
    assert segments(currents) == [(0, 9), (10, 19), (20, 29)]


def test_segments_of_dead_currents_fail():
    with pytest.raises(SimulationOutputError):
        segments(np.zeros((10, 6)))


def test_edges():
    signal = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8])
    assert list(rising_edges(signal, 0.9)) == [2, 6]
    assert list(falling_edges(signal, 0.9)) == [4]


def record(select_x, select_y, sample, valid):
    return [np.array(column, dtype=float) * 1.8 for column in (valid, select_x, select_y, sample)]


def test_conversions_name_axis_and_instants():
    valid, select_x, select_y, sample = record(
        select_x=[1, 1, 0, 0, 0, 0, 0, 0, 0, 0],
        select_y=[0, 0, 0, 0, 0, 1, 1, 0, 0, 0],
        sample=[1, 1, 0, 0, 1, 1, 1, 0, 0, 0],
        valid=[0, 0, 0, 1, 0, 0, 0, 0, 1, 0])
    assert conversions(valid, select_x, select_y, sample, 0.9) == [("X", 2, 3), ("Y", 7, 8)]


def test_conversion_without_select_fails():
    valid, select_x, select_y, sample = record(
        select_x=[0, 0, 0, 0], select_y=[0, 0, 0, 0],
        sample=[1, 0, 0, 0], valid=[0, 0, 1, 0])
    with pytest.raises(SimulationOutputError):
        conversions(valid, select_x, select_y, sample, 0.9)


def test_valid_before_any_sample_fails():
    valid, select_x, select_y, sample = record(
        select_x=[1, 1, 1, 1], select_y=[0, 0, 0, 0],
        sample=[1, 1, 1, 0], valid=[0, 1, 0, 0])
    with pytest.raises(SimulationOutputError):
        conversions(valid, select_x, select_y, sample, 0.9)
