"""Known answers for the DAC weights, DNL and SNDR."""

import numpy as np
import pytest

from measure.centroid import ideal_position
from measure.linearity import (dac_weights, dnl_from_codes, dnl_from_weights, sampled_noise_rms,
                               sndr_db, swinging_spot, worst_dnl)
from measure.wrdata import SimulationOutputError

NOMINAL = [128, 64, 32, 16, 8, 4, 2, 1, 1]


def test_weights_of_a_nominal_array():
    charges = -4.8e-3 * np.array(NOMINAL)
    assert dac_weights(charges) == pytest.approx(NOMINAL)


def test_weights_of_an_msb_one_unit_short():
    charges = np.array([127, 64, 32, 16, 8, 4, 2, 1, 1]) * 4.8e-15
    weights = dac_weights(charges)
    assert weights[0] == pytest.approx(127 * 256 / 255)
    assert weights[1] == pytest.approx(64 * 256 / 255)


@pytest.mark.parametrize("charges", [NOMINAL[:8], NOMINAL[:8] + [1, 1],
                                     [128, 64, 32, 16, 8, 4, 2, 1, np.nan],
                                     [64, 128, 32, 16, 8, 4, 2, 1, 1]])
def test_weights_refuse_a_wrong_array(charges):
    with pytest.raises(SimulationOutputError):
        dac_weights(charges)


BITS_NOMINAL = NOMINAL[:8]


def test_dnl_of_nominal_weights_is_zero():
    assert dnl_from_weights(BITS_NOMINAL) == pytest.approx(np.zeros(256), abs=1e-12)
    assert dnl_from_weights(2 * np.array(BITS_NOMINAL, dtype=float)) == pytest.approx(
        np.zeros(256), abs=1e-12)


def test_dnl_of_weights_with_an_msb_one_unit_short():
    code, value = worst_dnl(dnl_from_weights([127] + BITS_NOMINAL[1:]))
    assert code == 128
    assert value == pytest.approx(-1.0)


def test_dnl_of_weights_with_an_msb_one_unit_long():
    dnl = dnl_from_weights([129] + BITS_NOMINAL[1:])
    assert worst_dnl(dnl) == (128, pytest.approx(2 * 255 / 256 - 1))
    assert dnl[127] == pytest.approx(255 / 256 - 1)


@pytest.mark.parametrize("bit6, bit7, code, value", [
    (64.5, 128.8, 64, 1.5 * 255 / 256.3 - 1),
    (64.3, 128.8, 128, 1.5 * 255 / 256.1 - 1),
])
def test_dnl_of_weights_picks_the_larger_step(bit6, bit7, code, value):
    worst_code, worst_value = worst_dnl(dnl_from_weights([bit7, bit6] + BITS_NOMINAL[2:]))
    assert worst_code == code
    assert worst_value == pytest.approx(value)


@pytest.mark.parametrize("weights", [BITS_NOMINAL[:7], NOMINAL, BITS_NOMINAL[:7] + [np.nan],
                                     BITS_NOMINAL[:7] + [0.0], [-128] + BITS_NOMINAL[1:],
                                     ["x"] * 8, []])
def test_dnl_of_weights_refuses_a_wrong_input(weights):
    with pytest.raises(SimulationOutputError):
        dnl_from_weights(weights)


def ramp_codes(hits):
    """Codes of an ideal ramp with the given hits for each code."""
    return np.repeat(np.arange(256), hits)


def test_dnl_of_an_even_ramp_is_zero():
    dnl = dnl_from_codes(ramp_codes(np.full(256, 64)))
    assert np.all(dnl == 0.0)


def test_dnl_of_a_narrow_and_a_wide_code():
    hits = np.full(256, 64)
    hits[100], hits[101] = 32, 96
    dnl = dnl_from_codes(ramp_codes(hits))
    assert dnl[100] == pytest.approx(-0.5) and dnl[101] == pytest.approx(0.5)
    assert dnl[99] == pytest.approx(0.0)


def test_worst_dnl_keeps_the_largest_magnitude_in_both_orders():
    dnl = np.zeros(256)
    dnl[10], dnl[20] = -0.6, 0.4
    assert worst_dnl(dnl) == (10, pytest.approx(-0.6))
    dnl[10], dnl[20] = 0.4, -0.6
    assert worst_dnl(dnl) == (20, pytest.approx(-0.6))


def test_dnl_ignores_the_end_codes():
    hits = np.full(256, 64)
    hits[0], hits[255] = 500, 3
    assert np.all(dnl_from_codes(ramp_codes(hits)) == 0.0)


@pytest.mark.parametrize("codes", [np.arange(1, 256), np.arange(0, 255), np.array([], dtype=int),
                                   np.array([0, 12, 256]), np.arange(256)])
def test_dnl_refuses_a_short_or_garbled_ramp(codes):
    with pytest.raises(SimulationOutputError):
        dnl_from_codes(codes)


def test_sndr_of_a_noisy_sine():
    generator = np.random.default_rng(1)
    times = np.arange(2000) * 20e-6
    values = 100 * np.sin(2 * np.pi * 1e3 * times + 0.3) + 5 + generator.normal(0, 1, times.size)
    assert sndr_db(times, values, 1e3) == pytest.approx(20 * np.log10(100 / np.sqrt(2)), abs=0.2)


def test_sndr_counts_a_harmonic():
    times = np.arange(100) * 20e-6
    values = 100 * np.sin(2 * np.pi * 1e3 * times) + 10 * np.sin(2 * np.pi * 3e3 * times)
    assert sndr_db(times, values, 1e3) == pytest.approx(20.0, abs=0.01)


def test_sndr_refuses_a_short_or_perfect_record():
    times = np.arange(20) * 20e-6
    with pytest.raises(SimulationOutputError):
        sndr_db(times, np.sin(2 * np.pi * 1e3 * times), 1e3)
    times = np.arange(100) * 20e-6
    with pytest.raises(SimulationOutputError):
        sndr_db(times, 50 * np.sin(2 * np.pi * 1e3 * times), 1e3)


@pytest.mark.parametrize("position", [0.9, -0.9, 0.3])
def test_swinging_spot_has_its_centroid_with_background(position):
    currents = swinging_spot(position, 50e-9)
    assert ideal_position(currents[:3]) == pytest.approx(position / 1.16)
    assert ideal_position(currents[3:]) == pytest.approx(0.0)
    assert sum(currents[:3]) == pytest.approx(1.16 * 50e-9)


def test_swinging_spot_stays_within_a_pitch():
    with pytest.raises(ValueError):
        swinging_spot(1.2, 50e-9)


def held_inputs(count=200):
    times = 20e-6 * np.arange(count)
    return np.column_stack([times, 0.9 + 0.1 * np.sin(2e3 * np.pi * times)])


def test_sampled_noise_of_a_known_difference():
    clean = held_inputs()
    noisy = clean.copy()
    noisy[:, 1] += 2e-3 * np.where(np.arange(200) % 2 == 0, 1.0, -1.0)
    assert sampled_noise_rms(clean, noisy) == pytest.approx(2e-3, rel=1e-9)
    assert sampled_noise_rms(clean, clean) == 0.0


def test_sampled_noise_refuses_garbled_runs():
    clean = held_inputs()
    shifted = clean.copy()
    shifted[:, 0] += 1e-6
    broken = clean.copy()
    broken[5, 1] = np.nan
    for noisy in (clean[:-1], shifted, broken):
        with pytest.raises(SimulationOutputError):
            sampled_noise_rms(clean, noisy)
    with pytest.raises(SimulationOutputError):
        sampled_noise_rms(clean[:50], clean[:50])
