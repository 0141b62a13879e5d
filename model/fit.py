# =============================================================================
# fit.py  Model parameters from the channel's AC and noise response
# =============================================================================

import math

import numpy as np


class FitError(Exception):
    """A response that does not hold the asked feature."""


def _check(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < 4:
        raise FitError("frequency and response must be equal vectors of four points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and rising")
    return frequency, values


def band_pass(frequency, gain, f_low, f_pole, q):
    """First-order high-pass at f_low and a low-pass pole pair, as the model has them."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    high_pass = (s / (2 * math.pi * f_low)) / (1 + s / (2 * math.pi * f_low))
    return gain * high_pass / (1 + s / (2 * math.pi * f_pole * q) + (s / (2 * math.pi * f_pole)) ** 2)


def edge(frequency, response, level, side):
    """Frequency where |response| crosses level, below ('low') or above ('high') the band."""
    frequency, response = _check(frequency, response)
    magnitude = np.abs(response)
    above = magnitude >= level
    if not np.any(above):
        raise FitError("response never reaches the level")
    if side == "low":
        index = np.argmax(above)
        if index == 0:
            raise FitError("response is above the level at the first point")
        pair = (index - 1, index)
    elif side == "high":
        index = len(above) - 1 - np.argmax(above[::-1])
        if index == len(above) - 1:
            raise FitError("response is above the level at the last point")
        pair = (index, index + 1)
    else:
        raise ValueError(side)
    first, last = pair
    share = (level - magnitude[first]) / (magnitude[last] - magnitude[first])
    return float(math.exp(math.log(frequency[first]) + share * math.log(frequency[last] / frequency[first])))


def pole_pair(frequency, response, gain, f_low, f_high):
    """Natural frequency and Q of the pole pair at the upper edge.

    Past the high-pass, 1/H = 1 + s/(w0 Q) + s^2/w0^2 is linear in 1/(w0 Q)
    and 1/w0^2, so both come from one least-squares fit over f_high/20 to
    2 f_high.
    """
    frequency, response = _check(frequency, response)
    band = (frequency >= f_high / 20) & (frequency <= 2 * f_high)
    if np.count_nonzero(band) < 4:
        raise FitError("fewer than four points around the upper edge")
    omega = 2 * math.pi * frequency[band]
    s = 1j * omega
    high_pass = (s / (2 * math.pi * f_low)) / (1 + s / (2 * math.pi * f_low))
    inverse = gain * high_pass / response[band]
    curvature = np.linalg.lstsq((-omega ** 2)[:, None], np.real(inverse) - 1, rcond=None)[0][0]
    damping = np.linalg.lstsq(omega[:, None], np.imag(inverse), rcond=None)[0][0]
    if not (curvature > 0 and damping > 0):
        raise FitError("upper edge does not fit a stable pole pair")
    natural = 1 / math.sqrt(curvature)
    return natural / (2 * math.pi), 1 / (damping * natural)


def pole_pair_edge(f_pole, q):
    """-3 dB frequency of a low-pass pole pair."""
    a = 1 / q ** 2 - 2
    x2 = (-a + math.sqrt(a * a + 4)) / 2
    return f_pole * math.sqrt(x2)


def noise_density(frequency, density, low=1.0, high=1000.0):
    """White floor W (V^2/Hz), coefficient K and exponent a of W + K / f^a.

    For each exponent on a grid from 0.5 to 1.9, W and K come from a linear
    least-squares fit of the relative error over the band; the exponent
    with the smallest residual is kept.
    """
    frequency, density = _check(frequency, density)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise FitError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 4:
        raise FitError("fewer than four points in the noise band")
    power = np.asarray(density, dtype=float)[band]
    if np.any(power <= 0):
        raise FitError("density must be positive")
    best = None
    for exponent in np.arange(0.5, 1.9001, 0.01):
        columns = np.column_stack((1 / power, frequency[band] ** -exponent / power))
        (white, flicker), *_ = np.linalg.lstsq(columns, np.ones(len(power)), rcond=None)
        if white < 0 or flicker < 0:
            continue
        residual = np.sum((columns @ (white, flicker) - 1) ** 2)
        if best is None or residual < best[0]:
            best = (residual, float(white), float(flicker), float(round(exponent, 2)))
    if best is None:
        raise FitError("noise density does not fit a white floor and a 1/f part")
    return best[1:]


def integrated_noise(white, flicker, exponent=1.0, low=1.0, high=1000.0):
    """RMS of W + K / f^a from low to high."""
    if abs(exponent - 1) < 1e-9:
        coloured = flicker * math.log(high / low)
    else:
        coloured = flicker * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return math.sqrt(white * (high - low) + coloured)
