"""Parameters of the channel model from AC runs of the blocks."""

import numpy as np

from measure.wrdata import SimulationOutputError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
GAIN = 16.0

# open-loop gain, over the ratio, that a sweep from its lowest frequency no longer resolves
RESOLVED_GAIN = 1000.0


def thermal_voltage(temp_c):
    """kT/q at a temperature in degrees C."""
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def pair_split(kappa, currents, taps, v, ut):
    """Plus and minus branch currents of each settled pair, as two arrays.

    A pair's tail current splits by exp(kappa (v_n - v) / UT) between the
    device on its tap (plus) and the device on the output (minus).
    """
    currents = np.asarray(currents, dtype=float)
    weight = np.exp(kappa * (np.asarray(taps, dtype=float) - v) / ut)
    return currents * weight / (1.0 + weight), currents / (1.0 + weight)


def network_conductance(kappa, currents, taps, v, ut):
    """DC conductance of the closed network at its output, sum of kappa I / 2UT sech^2."""
    currents = np.asarray(currents, dtype=float)
    drive = kappa * (np.asarray(taps, dtype=float) - v) / (2.0 * ut)
    return float(np.sum(kappa * currents / (2.0 * ut) / np.cosh(drive) ** 2))


def kappa_from_conductance(conductance, currents, taps, v, ut, low=0.3, high=1.2):
    """Slope factor that gives the network a measured DC output conductance.

    The conductance rises with kappa over the range searched while every tap
    lies within 50 mV of the output; a conductance outside what that range
    gives raises.
    """
    lowest = network_conductance(low, currents, taps, v, ut)
    highest = network_conductance(high, currents, taps, v, ut)
    if not lowest < conductance < highest:
        raise SimulationOutputError(
            f"a network conductance of {conductance * 1e6:.4g} uS needs a slope factor "
            f"outside {low} to {high}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if network_conductance(middle, currents, taps, v, ut) < conductance:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def network_response(freq, feedback, params, currents, taps, v, ut):
    """Small-signal network of the model at its operating point.

    Returns the output admittance (A/V at CX), the transfer from a current
    injected into tail 0 to CX (V/A) and tail 0's own impedance (V/A), each
    an array over freq. params holds kappa, source_slope, c_out, c_input,
    c_tail, c_gate, c_mirror and c_drain as in the model; feedback is the
    amplifier's minus input over CX, which bootstraps C_in.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)[:, None]
    feedback = np.asarray(feedback, dtype=complex)[:, None]
    currents = np.asarray(currents, dtype=float)
    kappa, slope = params["kappa"], params["source_slope"]
    plus, minus = pair_split(kappa, currents, taps, v, ut)
    mirror_tau = params["c_mirror"] * ut / plus.sum()

    # each device current passes its cascode, whose source node lags it by C_d UT / i
    plus_lag = 1.0 / (1.0 + s * params["c_drain"] * ut / plus)
    minus_lag = 1.0 / (1.0 + s * params["c_drain"] * ut / minus)

    # tail n: (s C_t + I_n / n UT) dv_s = kappa i_minus / UT dv + injection
    tail = s * params["c_tail"] + currents / (slope * ut)
    gate = kappa * minus / ut + 0.0 * s

    # output: every tail's change reaches CX through the mirror, the minus device and C_gs
    through = (plus / (slope * ut) / (1.0 + s * mirror_tau) * plus_lag
               - minus / (slope * ut) * minus_lag - s * params["c_gate"])
    admittance = (s * params["c_out"] + s * params["c_input"] * (1.0 - feedback)
                  + np.sum(kappa * minus / ut * minus_lag, axis=1)[:, None]
                  + np.sum(through * gate / tail, axis=1)[:, None])
    admittance = admittance[:, 0]
    transfer = -through[:, 0] / tail[:, 0] / admittance
    impedance = (1.0 + gate[:, 0] * transfer) / tail[:, 0]
    return admittance, transfer, impedance


def relative_rms_pct(model, measured):
    """Rms over every point of |model - measured| / |measured|, in %.

    Both are complex arrays of one shape. An empty, misshapen or non-finite
    record, or a measured point at zero, raises.
    """
    model = np.asarray(model, dtype=complex)
    measured = np.asarray(measured, dtype=complex)
    if model.shape != measured.shape or model.size == 0:
        raise SimulationOutputError("the model and the measured response differ in length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise SimulationOutputError("a response holds a value that is not finite")
    if np.any(measured == 0):
        raise SimulationOutputError("a measured response passes through zero")
    return float(100.0 * np.sqrt(np.mean(np.abs((model - measured) / measured) ** 2)))


def tail_capacitance(freq, impedance, low=1e7, high=1e8):
    """Capacitance of a tail node from its impedance where the capacitance dominates.

    Over low to high the admittance must be at least five times more
    capacitive than conductive; the median of Im(Y) / omega is returned.
    """
    freq = np.asarray(freq, dtype=float)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 3:
        raise SimulationOutputError("the tail record does not cover 10 to 100 MHz")
    admittance = 1.0 / np.asarray(impedance, dtype=complex)[band]
    if np.any(admittance.imag <= 5.0 * np.abs(admittance.real)):
        raise SimulationOutputError("the tail admittance is not capacitive at 10 to 100 MHz")
    return float(np.median(admittance.imag / (2.0 * np.pi * freq[band])))


def source_slope_from_dc(impedance_dc, kappa, currents, taps, v, ut, low=0.7, high=2.0):
    """Source slope factor n_s (i ~ exp(-v_s / n_s UT)) that gives tail 0 its DC impedance."""
    def dc_impedance(slope):
        params = {"kappa": kappa, "source_slope": slope, "c_out": 0.0, "c_input": 0.0,
                  "c_tail": 0.0, "c_gate": 0.0, "c_mirror": 0.0, "c_drain": 0.0}
        return abs(network_response([0.0], [1.0], params, currents, taps, v, ut)[2][0])

    if not dc_impedance(low) < impedance_dc < dc_impedance(high):
        raise SimulationOutputError(
            f"a tail impedance of {impedance_dc / 1e6:.4g} Mohm needs a source slope "
            f"outside {low} to {high}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if dc_impedance(middle) < impedance_dc:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_network(freq, out_impedance, feedback, tail_transfer, fixed, currents, taps, v,
                ut, band=(1e4, 2e6)):
    """C_out, C_in, C_mirror, C_gs and C_d that fit the model to the transistors' network.

    fixed holds kappa, source_slope and c_tail. Over the band, the output
    impedance and the tail-to-output transfer are fitted in relative error:
    C_mirror, C_gs and C_d on a grid refined three times, and for each trio
    C_out and C_in by linear least squares. Returns the parameters and the
    fit's rms relative error in %.
    """
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 10:
        raise SimulationOutputError("the AC record does not cover the fitting band")
    freq = freq[inside]
    target = 1.0 / np.asarray(out_impedance, dtype=complex)[inside]
    feedback = np.asarray(feedback, dtype=complex)[inside]
    transfer = np.asarray(tail_transfer, dtype=complex)[inside]
    measured = np.concatenate([target, transfer])
    s = 2j * np.pi * freq
    scale = np.abs(target)
    basis = np.column_stack([s, s * (1.0 - feedback)]) / scale[:, None]
    stacked = np.vstack([basis.real, basis.imag])

    def trial(mirror, gate, drain):
        params = dict(fixed, c_out=0.0, c_input=0.0, c_mirror=mirror, c_gate=gate, c_drain=drain)
        rest = network_response(freq, feedback, params, currents, taps, v, ut)[0]
        wanted = (target - rest) / scale
        solution = np.linalg.lstsq(stacked, np.concatenate([wanted.real, wanted.imag]),
                                   rcond=None)[0]
        params.update(c_out=solution[0], c_input=solution[1])
        admittance, model_transfer, _ = network_response(freq, feedback, params, currents, taps,
                                                         v, ut)
        return relative_rms_pct(np.concatenate([admittance, model_transfer]), measured), params

    mirrors = np.logspace(-13, -11, 21)
    gates = np.linspace(0.0, 0.2e-12, 11)
    drains = np.linspace(0.0, 0.3e-12, 16)
    for _ in range(4):
        results = [(trial(mirror, gate, drain), mirror, gate, drain)
                   for mirror in mirrors for gate in gates for drain in drains]
        (error, params), mirror, gate, drain = min(results, key=lambda item: item[0][0])
        mirror_step = mirrors[1] / mirrors[0]
        gate_step = gates[1] - gates[0]
        drain_step = drains[1] - drains[0]
        mirrors = mirror * mirror_step ** np.linspace(-1.0, 1.0, 7)
        gates = np.clip(gate + gate_step * np.linspace(-1.0, 1.0, 7), 0.0, None)
        drains = np.clip(drain + drain_step * np.linspace(-1.0, 1.0, 7), 0.0, None)
    if not (params["c_out"] > 0 and params["c_input"] >= 0):
        raise SimulationOutputError("the network fit gave a negative capacitance")
    return params, error


def amplifier_from_response(freq, output, feedback):
    """Open-loop DC gain, feedback ratio and gain-bandwidth of a one-pole amplifier.

    output and feedback are the amplifier's output and minus input over its
    plus input (CX), in closed loop. At the lowest frequency the output over
    the input difference is the open-loop gain A, whose 1/A has 1/A0 as its
    real part for a dominant pole anywhere, and the output over the minus
    input gives the gain network's ratio, so a mismatched network does not
    pass for gain. The closed-loop pole is taken from the phase well below the -3 dB
    frequency, so that the one-pole model has the transistors' delay, and
    the GBW follows as pole / (1/A0 + 1/ratio).
    """
    freq = np.asarray(freq, dtype=float)
    output = np.asarray(output, dtype=complex)
    feedback = np.asarray(feedback, dtype=complex)
    ratio = abs(output[0] / feedback[0])
    gain = output[0] / (1.0 - feedback[0])
    inverse = (1.0 / gain).real
    a0 = 1.0 / inverse if inverse > 0 else -1.0
    # A slow doublet below the sweep can tip the real part of 1 / A below zero when A0 is
    # far above what the lowest frequency resolves. The gain's magnitude there is then a
    # lower bound on A0, and that is taken when it is large.
    if a0 < 0 and abs(gain) > RESOLVED_GAIN * ratio:
        a0 = abs(gain)
    if not (0.8 * GAIN < ratio < 1.2 * GAIN and a0 > 10.0 * ratio):
        raise SimulationOutputError(
            f"the amplifier shows a gain network of {ratio:.4g} and A0 of {a0:.4g}")
    magnitude = np.abs(output)
    below = np.flatnonzero(magnitude < magnitude[0] / np.sqrt(2.0))
    if below.size == 0:
        raise SimulationOutputError("the amplifier's gain never falls by 3 dB")
    corner = freq[below[0]]
    band = (freq >= corner / 30.0) & (freq <= corner / 5.0)
    if np.count_nonzero(band) < 3:
        raise SimulationOutputError("the amplifier record is too coarse below its corner")
    phase = -np.unwrap(np.angle(output))[band]
    if np.any(phase <= 0):
        raise SimulationOutputError("the amplifier's phase leads below its corner")
    pole = float(np.median(freq[band] / np.tan(phase)))
    return a0, ratio, pole / (1.0 / a0 + 1.0 / ratio)


def amplifier_offset(v_in, v_out, vref, a0, ratio):
    """Input offset of the amplifier from its operating point."""
    return (v_out - vref) * (1.0 + a0 / ratio) / a0 - (v_in - vref)
