# Statistical eye
import operator

import numpy as np
from scipy import optimize, stats

from model import measure

# Up to this many ISI cursors the levels are enumerated exactly. Beyond it the
# ISI goes onto a grid of GRID_STEPS steps over its half span.
ENUMERATION_LIMIT = 12
GRID_STEPS = 1 << 16

# The BER is the probability that one level alone lies beyond the threshold.
# Both levels are sent with probability 1/2, so a symmetric eye sampled at its
# midpoint errs at exactly that rate.


def check_cursors(cursors_mv, main):
    cursors = np.asarray(cursors_mv, dtype=float)
    if cursors.ndim != 1 or cursors.size == 0:
        raise ValueError("cursors must be a non-empty list of values")
    if not np.all(np.isfinite(cursors)):
        raise ValueError("a cursor is not a finite number")
    main = operator.index(main)
    if not 0 <= main < cursors.size:
        raise ValueError(f"main cursor {main} lies outside 0 to {cursors.size - 1}")
    return cursors, main


def check_number(name, value, least=None):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not a finite number")
    if least is not None and value < least:
        raise ValueError(f"{name} {value:g} is below {least:g}")
    return value


def check_ber(ber):
    ber = check_number("ber", ber)
    if not 0.0 < ber < 0.5:
        raise ValueError(f"ber {ber:g} lies outside (0, 0.5)")
    return ber


def isi(cursors, main):
    """Return (values, probabilities) of the ISI about its mean, in the cursors' unit.

    Every cursor but the main one adds 0 or 1 times its value with equal
    probability, which is plus or minus half its value about its own mean.
    """
    halves = np.abs(np.delete(cursors, main)) / 2.0

    # Enumerate few cursors exactly
    if halves.size <= ENUMERATION_LIMIT:
        values = np.zeros(1)
        for half in halves:
            values = np.concatenate([values - half, values + half])
        return values, np.full(values.size, 1.0 / values.size)

    # Convolve many cursors on a grid
    span = halves.sum()
    if span == 0.0:
        return np.zeros(1), np.ones(1)
    step = span / GRID_STEPS
    shifts = np.rint(halves / step).astype(int)
    total = shifts.sum()
    probabilities = np.zeros(2 * total + 1)
    probabilities[total] = 1.0
    for shift in shifts[shifts > 0]:
        probabilities = 0.5 * (np.roll(probabilities, shift) + np.roll(probabilities, -shift))

    kept = probabilities > 0.0
    values = (np.arange(probabilities.size) - total) * step
    return values[kept], probabilities[kept]


def lower_tail(values, probabilities, sigma, ber):
    """Voltage below which the distribution plus Gaussian noise holds probability ber."""

    # Take the lowest value still more likely than ber when there is no noise
    if sigma == 0.0:
        order = np.argsort(values, kind="stable")
        cumulative = np.cumsum(probabilities[order])
        return float(values[order][np.searchsorted(cumulative, ber, side="right")])

    def excess(v):
        return np.dot(probabilities, stats.norm.cdf((v - values) / sigma)) - ber

    # Bracket the root one sigma beyond the Gaussian reach of the outer values
    reach = sigma * (stats.norm.isf(ber) + 1.0)
    return float(optimize.brentq(excess, values.min() - reach, values.max() + reach, xtol=1e-9))


def opening_mv(cursors_mv, main, sigma_mv, ber=1e-12, offset_mv=0.0):
    """Differential vertical opening at the slicer input at an estimated BER, in mV.

    The one level sits at +main/2 and the zero level at -main/2 about the
    threshold midpoint. The result may be negative when the eye is closed.
    """
    cursors, main = check_cursors(cursors_mv, main)
    sigma = check_number("sigma_mv", sigma_mv, least=0.0)
    ber = check_ber(ber)
    offset = check_number("offset_mv", offset_mv)
    values, probabilities = isi(cursors, main)

    one = cursors[main] / 2.0 + lower_tail(values, probabilities, sigma, ber)
    zero = -cursors[main] / 2.0 - lower_tail(-values, probabilities, sigma, ber)
    return one - zero - 2.0 * abs(offset)


def ber_at(cursors_mv, main, sigma_mv, threshold_mv=0.0):
    """Estimated BER with the threshold placed threshold_mv above the midpoint."""
    cursors, main = check_cursors(cursors_mv, main)
    sigma = check_number("sigma_mv", sigma_mv)
    if sigma <= 0.0:
        raise ValueError("sigma_mv must be positive for a BER")
    threshold = check_number("threshold_mv", threshold_mv)
    values, probabilities = isi(cursors, main)

    level = cursors[main] / 2.0
    one_low = np.dot(probabilities, stats.norm.cdf((threshold - level - values) / sigma))
    zero_high = np.dot(probabilities, stats.norm.sf((threshold + level - values) / sigma))
    return float(0.5 * (one_low + zero_high))


def level_ber(cursors_mv, main, sigma_mv, thresholds_mv):
    """BER as opening_mv counts it, at each threshold above the midpoint (mV).

    opening_mv puts each edge where one level alone lies beyond it with
    probability ber, so this takes the larger of the two levels' chances. Its
    crossings of ber are the edges of opening_mv(ber) with no offset. ber_at
    averages the two chances instead, which is half of this at an edge.
    """
    cursors, main = check_cursors(cursors_mv, main)
    sigma = check_number("sigma_mv", sigma_mv)
    if sigma <= 0.0:
        raise ValueError("sigma_mv must be positive for a BER")
    thresholds = np.asarray(thresholds_mv, dtype=float)
    if thresholds.ndim != 1 or thresholds.size == 0 or not np.all(np.isfinite(thresholds)):
        raise ValueError("thresholds_mv must be a non-empty vector of finite values")
    values, probabilities = isi(cursors, main)

    level = cursors[main] / 2.0
    one_low = stats.norm.cdf((thresholds[:, None] - level - values) / sigma) @ probabilities
    zero_high = stats.norm.sf((thresholds[:, None] + level - values) / sigma) @ probabilities
    return np.maximum(one_low, zero_high)


def jitter_sigma_mv(t, pulse_mv, ui, instant, jitter_rms_s, main):
    """Clock jitter as an added amplitude sigma at the slicer input, in mV.

    The cursors are taken at instant + (i - main) * ui from the first
    pre-cursor to the end of the record.
    """
    t, pulse = measure.trace(t, pulse_mv)
    if t.size < 3:
        raise ValueError("the pulse needs three points or more")
    ui = check_number("ui", ui)
    if ui <= 0.0:
        raise ValueError("ui must be positive")
    instant = check_number("instant", instant)
    jitter = check_number("jitter_rms_s", jitter_rms_s, least=0.0)
    main = operator.index(main)
    if main < 0:
        raise ValueError("main must not be negative")

    # Place the cursor instants
    first = instant - main * ui
    if first < t[0] or instant > t[-1]:
        raise ValueError("a cursor instant lies outside the pulse record")
    count = int(np.floor((t[-1] - first) / ui)) + 1
    instants = first + ui * np.arange(count)

    # The slopes of a whole pulse sum to zero, because a long run of ones is
    # flat. Only the spread of each bit about its mean is left.
    slopes = np.interp(instants, t, np.gradient(pulse, t))
    return float(np.sqrt(np.sum(slopes ** 2)) / 2.0 * jitter)


def noise_rms(f_hz, density, f_stop):
    """Rms of a noise density (unit per sqrt(Hz)) from the first point to f_stop."""
    f = np.asarray(f_hz, dtype=float)
    density = np.asarray(density)
    if np.iscomplexobj(density):
        raise ValueError("the noise density must be real")
    density = density.astype(float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2:
        raise ValueError("the noise needs matching frequency and density arrays of two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ValueError("the noise holds a value that is not a finite number")
    if np.any(np.diff(f) <= 0.0):
        raise ValueError("noise frequency does not increase")
    if np.any(density < 0.0):
        raise ValueError("the noise density is negative")
    f_stop = check_number("f_stop", f_stop)
    if not f[0] < f_stop <= f[-1]:
        raise ValueError(f"f_stop {f_stop:g} lies outside the data, {f[0]:g} to {f[-1]:g} Hz")

    # Integrate the power, cutting the last interval at f_stop
    power = density ** 2
    inside = f < f_stop
    band = np.append(f[inside], f_stop)
    band_power = np.append(power[inside], np.interp(f_stop, f, power))
    return float(np.sqrt(np.trapezoid(band_power, band)))
