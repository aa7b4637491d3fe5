"""Known answers for the settling measurement."""

import numpy as np
import pytest

from measure.settling import settling_time
from measure.wrdata import SimulationOutputError


def first_order(tau, sign=1.0, t_step=1e-6, stop=60e-6):
    time = np.linspace(0, stop, 60001)
    value = 0.9 + sign * 0.2 * np.where(time < t_step, 0.0, 1 - np.exp(-(time - t_step) / tau))
    return time, value, t_step


def test_first_order_rising():
    time, value, t_step = first_order(2e-6)
    assert settling_time(time, value, t_step) == pytest.approx(2e-6 * np.log(50), rel=2e-3)


def test_first_order_falling():
    time, value, t_step = first_order(2e-6, sign=-1.0)
    assert settling_time(time, value, t_step) == pytest.approx(2e-6 * np.log(50), rel=2e-3)


def test_band_sets_the_answer():
    time, value, t_step = first_order(1e-6)
    assert settling_time(time, value, t_step, band=0.01) == pytest.approx(1e-6 * np.log(100), rel=2e-3)


def test_ringing_counts_its_last_exit():
    time = np.linspace(0, 100e-6, 100001)
    t_step = 10e-6
    shifted = np.clip(time - t_step, 0, None)
    value = np.where(time < t_step, 0.0,
                     1 - np.exp(-shifted / 5e-6) * np.cos(2 * np.pi * shifted / 8e-6))
    result = settling_time(time, value, t_step)
    envelope = 5e-6 * np.log(50)
    assert 0.7 * envelope < result <= envelope


def test_unsettled_record_fails():
    time, value, t_step = first_order(20e-6, stop=40e-6)
    with pytest.raises(SimulationOutputError):
        settling_time(time, value, t_step)


def test_flat_and_short_records_fail():
    time = np.linspace(0, 1e-5, 100)
    with pytest.raises(SimulationOutputError):
        settling_time(time, np.zeros_like(time), 5e-6)
    with pytest.raises(SimulationOutputError):
        settling_time(time[:5], time[:5], 1e-6)
    with pytest.raises(SimulationOutputError):
        settling_time(time, time, 2e-5)
