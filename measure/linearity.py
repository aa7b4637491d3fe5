"""DAC weights, DNL and SNDR of the converter."""

import numpy as np

from measure.wrdata import SimulationOutputError

CODES = 256
BITS = 8


def dac_weights(charges):
    """Weights in units of the nine groups (bits 7..0, then the dummy) from their charges.

    The charges are those drawn when each group's bottom plate moves by the
    same step, in any unit and sign, and are scaled so that the nine add up
    to 256 units. Each group must lie within a quarter of its nominal weight.
    """
    charges = np.abs(np.asarray(charges, dtype=float))
    if charges.shape != (BITS + 1,) or not np.all(np.isfinite(charges)):
        raise SimulationOutputError("the DAC needs exactly nine finite group charges")
    weights = CODES * charges / charges.sum()
    nominal = np.array([2.0 ** bit for bit in range(BITS - 1, -1, -1)] + [1.0])
    if np.any(np.abs(weights / nominal - 1.0) > 0.25):
        raise SimulationOutputError(
            "a DAC group lies more than 25 % from its nominal weight: "
            + " ".join(f"{weight:.3f}" for weight in weights))
    return weights


def dnl_from_weights(weights):
    """DNL in LSB of codes 1 to 255 of the binary DAC from the weights of bits 7..0.

    Code k's level is the sum of the weights of its set bits, and each step is
    taken against the mean step over the whole range. Returns an array indexed
    by code (code 0 is zero).
    """
    try:
        weights = np.asarray(weights, dtype=float)
    except (TypeError, ValueError) as error:
        raise SimulationOutputError("the DAC's bit weights are not numbers") from error
    if weights.shape != (BITS,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise SimulationOutputError("the DNL needs eight finite positive bit weights")
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS - 1, -1, -1)) & 1
    steps = np.diff(bits @ weights)
    dnl = np.zeros(CODES)
    dnl[1:] = steps / steps.mean() - 1.0
    return dnl


def dnl_from_codes(codes, least_hits=16):
    """DNL in LSB of codes 1 to 254 from the code histogram of a linear ramp.

    The ramp must run past both ends of the range, so codes 0 and 255 are
    hit and left out. Every inner code's width is its share of the hits
    against the mean of the inner codes. Returns an array indexed by code
    (0 and 255 are zero); a ramp with fewer than least_hits a code on average
    raises.
    """
    codes = np.asarray(codes)
    if codes.size == 0 or np.any((codes < 0) | (codes >= CODES)):
        raise SimulationOutputError("the ramp gave no codes or a code outside 0 to 255")
    hits = np.bincount(codes.astype(int), minlength=CODES)
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise SimulationOutputError("the ramp did not reach both ends of the range")
    inner = hits[1:CODES - 1]
    mean = inner.mean()
    if mean < least_hits:
        raise SimulationOutputError(f"the ramp gave {mean:.1f} hits a code, fewer than {least_hits}")
    dnl = np.zeros(CODES)
    dnl[1:CODES - 1] = inner / mean - 1.0
    return dnl


def worst_dnl(dnl):
    """Code and value of the DNL of largest magnitude."""
    dnl = np.asarray(dnl, dtype=float)
    code = int(np.argmax(np.abs(dnl)))
    return code, float(dnl[code])


def sine_fit(times, values, frequency):
    """Amplitude, offset and residual of a least-squares sine of known frequency."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 8:
        raise SimulationOutputError("a sine fit needs at least eight samples")
    phase = 2.0 * np.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    solution = np.linalg.lstsq(basis, values, rcond=None)[0]
    residual = values - basis @ solution
    return float(np.hypot(solution[0], solution[1])), float(solution[2]), residual


def sndr_db(times, codes, frequency, least_periods=1.0):
    """SNDR in dB of codes sampled at times, against a fitted sine of the given frequency.

    Everything left after the fit (noise, quantisation and harmonics) counts.
    A record shorter than least_periods periods, or a fit with no residual,
    raises.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 2 or (times[-1] - times[0]) * frequency < least_periods:
        raise SimulationOutputError("the record is shorter than the sine's period")
    amplitude, _, residual = sine_fit(times, codes, frequency)
    noise = np.sqrt(np.mean(residual ** 2))
    if not noise > 1e-9 * amplitude:
        raise SimulationOutputError("the codes follow the sine exactly")
    return float(20.0 * np.log10(amplitude / np.sqrt(2.0) / noise))


def swinging_spot(position, ispot, background=0.02):
    """Six currents of a spot on row 1 whose own centroid lies at position (pitch).

    The spot's light is shared between the centre pixel and its neighbour on
    the side of the position; every other pixel gives the background.
    """
    if not -1.0 <= position <= 1.0:
        raise ValueError("the spot's own centroid lies within one pitch of the centre")
    columns = np.array([3 * background, 2 * background, 3 * background])
    columns += [max(-position, 0.0), 1.0 - abs(position), max(position, 0.0)]
    rows = np.array([3 * background, 1.0 + 2 * background, 3 * background])
    return list(ispot * columns) + list(ispot * rows)


def sampled_noise_rms(clean, noisy, least=100):
    """Rms difference between the held inputs of a noisy run and a noiseless one.

    Each record is a sequence of (sample time, held input) of one axis. Both
    must hold the same sample times, at least least of them; a record that
    differs in length or timing, or holds a value that is not finite, raises.
    """
    clean = np.asarray(clean, dtype=float)
    noisy = np.asarray(noisy, dtype=float)
    if clean.ndim != 2 or clean.shape != noisy.shape or clean.shape[1] != 2:
        raise SimulationOutputError("the noisy and noiseless runs differ in their samples")
    if clean.shape[0] < least:
        raise SimulationOutputError(f"{clean.shape[0]} samples, fewer than {least}")
    if not (np.all(np.isfinite(clean)) and np.all(np.isfinite(noisy))):
        raise SimulationOutputError("a held input is not finite")
    if np.any(np.abs(clean[:, 0] - noisy[:, 0]) > 1e-9):
        raise SimulationOutputError("the noisy and noiseless runs sampled at different times")
    return float(np.sqrt(np.mean((noisy[:, 1] - clean[:, 1]) ** 2)))
