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
    assert settling_time(time, value, t_step, 0.2) == pytest.approx(2e-6 * np.log(50), rel=2e-3)


def test_first_order_falling():
    time, value, t_step = first_order(2e-6, sign=-1.0)
    assert settling_time(time, value, t_step, -0.2) == pytest.approx(2e-6 * np.log(50), rel=2e-3)


def test_band_sets_the_answer():
    time, value, t_step = first_order(1e-6)
    assert settling_time(time, value, t_step, 0.2, band=0.01) == pytest.approx(1e-6 * np.log(100), rel=2e-3)


def test_ringing_counts_its_last_exit():
    time = np.linspace(0, 100e-6, 100001)
    t_step = 10e-6
    shifted = np.clip(time - t_step, 0, None)
    value = np.where(time < t_step, 0.0,
                     1 - np.exp(-shifted / 5e-6) * np.cos(2 * np.pi * shifted / 8e-6))
    result = settling_time(time, value, t_step, 1.0)
    envelope = 5e-6 * np.log(50)
    assert 0.7 * envelope < result <= envelope


def test_unsettled_record_fails():
    time, value, t_step = first_order(20e-6, stop=40e-6)
    with pytest.raises(SimulationOutputError):
        settling_time(time, value, t_step, 0.2)


def test_flat_and_short_records_fail():
    time = np.linspace(0, 1e-5, 100)
    with pytest.raises(SimulationOutputError):
        settling_time(time, np.zeros_like(time), 5e-6, 0.2)
    with pytest.raises(SimulationOutputError):
        settling_time(time[:5], time[:5], 1e-6, 0.2)
    with pytest.raises(SimulationOutputError):
        settling_time(time, time, 2e-5, 0.2)


def test_tiny_step_fails():
    time, value, t_step = first_order(2e-6)
    tiny = 0.9 + (value - 0.9) * 1e-5
    with pytest.raises(SimulationOutputError):
        settling_time(time, tiny, t_step, 0.2)


def test_wrong_sign_fails():
    time, value, t_step = first_order(2e-6, sign=-1.0)
    with pytest.raises(SimulationOutputError):
        settling_time(time, value, t_step, 0.2)


def test_step_of_twice_the_size_fails():
    time, value, t_step = first_order(2e-6)
    with pytest.raises(SimulationOutputError):
        settling_time(time, value, t_step, 0.1)
    with pytest.raises(SimulationOutputError):
        settling_time(time, value, t_step, 0.4)


def test_startup_known_answer():
    from measure.settling import startup_time
    time = np.linspace(0, 100e-6, 10001)
    value = 1.14 * (1 - np.exp(-time / 5e-6))
    # 12 mV band around 1.14 V: 5 us x ln(1.14 / 0.012)
    assert startup_time(time, value, 0.012, 1.14, 0.05) == pytest.approx(
        5e-6 * np.log(1.14 / 0.012), rel=2e-3)
    assert startup_time(time, 2.0 - value, 0.012, 0.86, 0.05) == pytest.approx(
        5e-6 * np.log(1.14 / 0.012), rel=2e-3)
    assert startup_time(time, value, 0.024, 1.14, 0.05) < startup_time(time, value, 0.012, 1.14, 0.05)


def test_final_value_is_the_mean_of_the_tail():
    from measure.settling import final_value
    time = np.linspace(0, 100e-6, 1001)
    value = np.where(time < 90e-6, 0.0, 1.0)
    assert final_value(time, value) == pytest.approx(1.0)
    assert final_value(time, value, tail=0.2) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(SimulationOutputError):
        final_value(time[:5], value[:5])


def test_startup_at_vref_fails_against_a_corner_target():
    from measure.settling import startup_time
    time = np.linspace(0, 100e-6, 10001)
    dead = 0.9 * np.minimum(time / 10e-6, 1.0)
    with pytest.raises(SimulationOutputError):
        startup_time(time, dead, 0.012, 0.6972, 0.01)
    with pytest.raises(SimulationOutputError):
        startup_time(time, dead, 0.012, 1.1028, 0.01)


def test_startup_away_from_target_fails():
    from measure.settling import startup_time
    time = np.linspace(0, 100e-6, 10001)
    stuck = 1.257 * (1 - np.exp(-time / 5e-6))
    with pytest.raises(SimulationOutputError):
        startup_time(time, stuck, 0.012, 0.9, 0.05)
    with pytest.raises(SimulationOutputError):
        startup_time(time, 1.8 - stuck, 0.012, 0.9, 0.05)


def test_startup_still_moving_fails():
    from measure.settling import startup_time
    time = np.linspace(0, 100e-6, 10001)
    with pytest.raises(SimulationOutputError):
        startup_time(time, 1.14 * (1 - np.exp(-time / 50e-6)), 0.012, 1.14, 0.2)
    with pytest.raises(ValueError):
        startup_time(time, time, 0.0, 1.14, 0.05)


def test_agreement_is_the_distance_in_percent_of_the_reference():
    from measure.settling import agreement_pct
    assert agreement_pct(9.0e-6, 10.0e-6) == pytest.approx(10.0)
    assert agreement_pct(11.0e-6, 10.0e-6) == pytest.approx(10.0)
    assert agreement_pct(10.0e-6, 5.0e-6) == pytest.approx(100.0)
    assert agreement_pct(5.0e-6, 10.0e-6) == pytest.approx(50.0)


@pytest.mark.parametrize("model, reference", [(0.0, 1e-6), (1e-6, 0.0), (-1e-6, 1e-6)])
def test_agreement_refuses_a_dead_time(model, reference):
    from measure.settling import agreement_pct
    with pytest.raises(ValueError):
        agreement_pct(model, reference)


def ringing(sign=1.0, t_step=5e-6, stop=60e-6):
    """A step of 0.2 V whose first peak, at 4 us, passes the final value by 0.2 / e = 73.6 mV."""
    time = np.linspace(0, stop, 60001)
    shifted = np.clip(time - t_step, 0, None)
    envelope = np.exp(-shifted / 4e-6)
    response = 1 - envelope * (np.cos(np.pi * shifted / 4e-6) + np.sin(np.pi * shifted / 4e-6) / np.pi)
    return time, 0.9 + sign * 0.2 * np.where(time < t_step, 0.0, response), t_step


def test_overshoot_of_a_ringing_step():
    from measure.settling import overshoot
    time, value, t_step = ringing()
    assert overshoot(time, value, t_step, 0.2) == pytest.approx(0.2 / np.e, rel=1e-3)


def test_overshoot_of_a_falling_step_is_its_undershoot():
    from measure.settling import overshoot
    time, value, t_step = ringing(sign=-1.0)
    assert overshoot(time, value, t_step, -0.2) == pytest.approx(0.2 / np.e, rel=1e-3)
    with pytest.raises(SimulationOutputError):
        overshoot(time, value, t_step, 0.2)


def test_first_order_step_has_no_overshoot():
    from measure.settling import overshoot
    for sign in (1.0, -1.0):
        time, value, t_step = first_order(2e-6, sign=sign)
        assert overshoot(time, value, t_step, sign * 0.2) == pytest.approx(0.0, abs=1e-6)


def test_overshoot_needs_a_settled_step():
    from measure.settling import overshoot
    time, value, t_step = first_order(20e-6, stop=40e-6)
    with pytest.raises(SimulationOutputError):
        overshoot(time, value, t_step, 0.2)
    with pytest.raises(SimulationOutputError):
        overshoot(time, np.full_like(time, 0.9), t_step, 0.2)
