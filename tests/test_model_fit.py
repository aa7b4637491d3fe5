"""Known answers for the model's parameter extraction."""

import numpy as np
import pytest

from measure import model_fit
from measure.wrdata import SimulationOutputError

UT = model_fit.thermal_voltage(27.0)
TAPS = [0.885, 0.900, 0.915]
EDGE = [52e-9, 3e-9, 3e-9]
V_EDGE = 0.88738
PARAMS = {"kappa": 0.70, "source_slope": 1.15, "c_out": 0.75e-12, "c_input": 0.25e-12,
          "c_tail": 0.41e-12, "c_gate": 0.04e-12, "c_mirror": 1.2e-12, "c_drain": 0.1e-12}
FREQ = np.logspace(2, 8, 61)


def one_pole(freq, a0, ratio, gbw):
    pole = gbw / a0
    output = a0 / (1.0 + a0 / ratio + 1j * freq / pole)
    return output, output / ratio


def test_thermal_voltage_at_27_c():
    assert model_fit.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_conductance_of_balanced_pairs_is_kappa_i_over_2ut():
    conductance = model_fit.network_conductance(0.7, [20e-9, 30e-9, 50e-9], [0.9] * 3, 0.9, UT)
    assert conductance == pytest.approx(0.7 * 100e-9 / (2 * UT), rel=1e-9)


def test_pair_split_puts_more_current_on_the_higher_gate():
    plus, minus = model_fit.pair_split(0.7, EDGE, TAPS, V_EDGE, UT)
    assert plus + minus == pytest.approx(EDGE)
    assert plus[2] > minus[2] and plus[0] < minus[0]


def test_kappa_comes_back_from_its_conductance():
    conductance = model_fit.network_conductance(0.65, EDGE, TAPS, V_EDGE, UT)
    assert model_fit.kappa_from_conductance(conductance, EDGE, TAPS, V_EDGE, UT) == \
        pytest.approx(0.65, abs=1e-6)


@pytest.mark.parametrize("factor", [0.1, 10.0])
def test_kappa_refuses_a_conductance_out_of_reach(factor):
    conductance = factor * model_fit.network_conductance(0.7, EDGE, TAPS, V_EDGE, UT)
    with pytest.raises(SimulationOutputError):
        model_fit.kappa_from_conductance(conductance, EDGE, TAPS, V_EDGE, UT)


def test_network_is_its_conductance_at_dc_and_its_capacitance_far_above():
    admittance, transfer, _ = model_fit.network_response([0.0, 1e9], [1.0, 0.0], PARAMS, EDGE,
                                                          TAPS, V_EDGE, UT)
    conductance = model_fit.network_conductance(0.7, EDGE, TAPS, V_EDGE, UT)
    assert admittance[0].real == pytest.approx(conductance, rel=1e-9)
    capacitance = admittance[1].imag / (2 * np.pi * 1e9)
    assert capacitance == pytest.approx(PARAMS["c_out"] + PARAMS["c_input"], rel=0.01)
    # less current in the left column moves the centroid right
    drive = np.tanh(0.7 * (TAPS[0] - V_EDGE) / (2 * UT))
    assert transfer[0].real == pytest.approx(-drive / conductance, rel=1e-9)
    assert transfer[0].real > 0


def test_tail_capacitance_of_a_parallel_rc():
    impedance = 1.0 / (2e-6 + 2j * np.pi * FREQ * 0.4e-12)
    assert model_fit.tail_capacitance(FREQ, impedance) == pytest.approx(0.4e-12, rel=1e-6)


def test_tail_capacitance_refuses_a_resistive_node():
    impedance = 1.0 / (2e-3 + 2j * np.pi * FREQ * 0.4e-12)
    with pytest.raises(SimulationOutputError):
        model_fit.tail_capacitance(FREQ, impedance)


def test_tail_capacitance_needs_its_band():
    with pytest.raises(SimulationOutputError):
        model_fit.tail_capacitance(FREQ[:30], 1.0 / (2j * np.pi * FREQ[:30] * 0.4e-12))


def test_source_slope_comes_back_from_the_tail_impedance():
    params = dict(PARAMS, source_slope=1.2)
    impedance = model_fit.network_response([0.0], [1.0], params, EDGE, TAPS, V_EDGE, UT)[2][0]
    assert model_fit.source_slope_from_dc(abs(impedance), 0.7, EDGE, TAPS, V_EDGE, UT) == \
        pytest.approx(1.2, abs=1e-6)


def test_fit_finds_the_capacitances_of_a_known_network():
    _, feedback = one_pole(FREQ, 20000.0, 16.0, 12e6)
    admittance, transfer, _ = model_fit.network_response(FREQ, feedback, PARAMS, EDGE, TAPS,
                                                          V_EDGE, UT)
    fixed = {name: PARAMS[name] for name in ("kappa", "source_slope", "c_tail")}
    found, error = model_fit.fit_network(FREQ, 1.0 / admittance, feedback, transfer, fixed,
                                         EDGE, TAPS, V_EDGE, UT)
    assert error < 1.0
    for name in ("c_out", "c_input", "c_mirror", "c_drain"):
        assert found[name] == pytest.approx(PARAMS[name], rel=0.03)
    assert found["c_gate"] == pytest.approx(PARAMS["c_gate"], abs=3e-15)


def test_drain_nodes_delay_the_tail_transfer():
    _, feedback = one_pole(FREQ, 20000.0, 16.0, 12e6)
    slow = model_fit.network_response(FREQ, feedback, PARAMS, EDGE, TAPS, V_EDGE, UT)[1]
    fast = model_fit.network_response(FREQ, feedback, dict(PARAMS, c_drain=0.0), EDGE, TAPS,
                                      V_EDGE, UT)[1]
    assert abs(slow[0]) == pytest.approx(abs(fast[0]), rel=1e-3)
    assert np.max(np.abs(slow / fast - 1.0)) > 0.1


def test_relative_rms_of_a_known_error():
    measured = np.array([1.0, 2j, -4.0])
    model = np.array([1.1, 1.6j, -4.0])
    # errors of 10 %, 20 % and none
    assert model_fit.relative_rms_pct(model, measured) == pytest.approx(np.sqrt(5.0 / 3.0) * 10.0)
    assert model_fit.relative_rms_pct(measured, measured) == 0.0


@pytest.mark.parametrize("model, measured", [
    (np.ones(3), np.ones(4)),
    (np.ones(0), np.ones(0)),
    (np.array([1.0, np.nan]), np.ones(2)),
    (np.ones(2), np.array([1.0, 0.0])),
])
def test_relative_rms_refuses_a_garbled_record(model, measured):
    with pytest.raises(SimulationOutputError):
        model_fit.relative_rms_pct(model, measured)


def test_fit_needs_its_band():
    with pytest.raises(SimulationOutputError):
        model_fit.fit_network(FREQ[:10], np.ones(10), np.ones(10), np.ones(10),
                              {"kappa": 0.7, "source_slope": 1.0, "c_tail": 0.4e-12},
                              EDGE, TAPS, V_EDGE, UT)


def test_amplifier_of_one_pole():
    output, feedback = one_pole(FREQ, 20000.0, 16.0, 12e6)
    a0, ratio, gbw = model_fit.amplifier_from_response(FREQ, output, feedback)
    assert a0 == pytest.approx(20000.0, rel=1e-6)
    assert ratio == pytest.approx(16.0, rel=1e-9)
    assert gbw == pytest.approx(12e6, rel=0.01)


def tipped(output, feedback, scale):
    """The same loop with 1 / A given a small negative real part at every frequency."""
    gain = output / (1.0 - feedback)
    gain = 1.0 / (1.0 / gain - scale / abs(gain[0]))
    difference = output / gain
    return output, 1.0 - difference


def test_amplifier_takes_an_unresolved_gain_as_its_magnitude():
    output, feedback = tipped(*one_pole(FREQ, 200000.0, 16.0, 12e6), 1.5)
    a0, ratio, _ = model_fit.amplifier_from_response(FREQ, output, feedback)
    assert a0 == pytest.approx(abs(output[0] / (1.0 - feedback[0])), rel=1e-9)
    assert 16000.0 < a0 < 200000.0
    assert ratio == pytest.approx(16.0, rel=1e-3)


def test_amplifier_refuses_a_low_gain_of_the_wrong_sign():
    output, feedback = tipped(*one_pole(FREQ, 2000.0, 16.0, 12e6), 1.5)
    with pytest.raises(SimulationOutputError):
        model_fit.amplifier_from_response(FREQ, output, feedback)


def test_amplifier_refuses_a_broken_gain_network():
    output, feedback = one_pole(FREQ, 20000.0, 16.0, 12e6)
    with pytest.raises(SimulationOutputError):
        model_fit.amplifier_from_response(FREQ, output, 2.0 * feedback)


def test_amplifier_needs_its_corner():
    output, feedback = one_pole(FREQ, 20000.0, 16.0, 1e12)
    with pytest.raises(SimulationOutputError):
        model_fit.amplifier_from_response(FREQ, output, feedback)


@pytest.mark.parametrize("offset", [0.5e-3, -0.5e-3])
def test_amplifier_offset_keeps_its_sign(offset):
    a0, ratio, vref, v_in = 20000.0, 16.0, 0.9, 0.89
    v_out = vref + a0 * (v_in + offset - vref) / (1.0 + a0 / ratio)
    assert model_fit.amplifier_offset(v_in, v_out, vref, a0, ratio) == pytest.approx(offset, rel=1e-6)
