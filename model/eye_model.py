# Lane eye model
from dataclasses import dataclass

import numpy as np

from model import measure

UI = 625e-12
BER = 1e-12
JITTER_RMS = 3e-12
PRE = 2
POST = 6
TAP_LIMIT = 63
DLEV_LIMIT = 127
SEARCH_STEP = 1e-12


def cursors_at(t, pulse, instant, ui=UI, pre=PRE, post=POST):
    """Pulse values at instant + k UI for k from -pre to post; the main cursor is index pre."""
    t, pulse = measure.trace(t, pulse)
    instants = instant + ui * np.arange(-pre, post + 1)
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise ValueError("a cursor instant lies outside the pulse record")
    return np.interp(instants, t, pulse)


def pulse_sum(t, pulse, instant, ui=UI):
    """Sum of the pulse at every whole UI from instant that the record holds: its DC response."""
    t, pulse = measure.trace(t, pulse)
    first = instant - np.floor((instant - t[0]) / ui) * ui
    return float(np.sum(np.interp(np.arange(first, t[-1], ui), t, pulse)))


def tap_code(post_mv, tap_mv, limit=TAP_LIMIT):
    """Tap code that best cancels a first post-cursor; the tap moves each side by tap_mv a code."""
    if not tap_mv > 0:
        raise ValueError(f"the tap step must be positive, not {tap_mv}")
    return int(np.clip(np.rint(post_mv / (2.0 * tap_mv)), -limit, limit))


def after_tap(cursors, main, tap, tap_mv):
    """Cursors with the first post-cursor less what the tap removes."""
    cursors = np.array(cursors, dtype=float)
    if not 0 <= main < cursors.size - 1:
        raise ValueError("the cursors need a first post-cursor after the main one")
    cursors[main + 1] -= 2.0 * tap * tap_mv
    return cursors


def worst_eye(cursors, main):
    """Noise-free inner eye: the main cursor less every other cursor's magnitude."""
    cursors = np.asarray(cursors, dtype=float)
    return float(cursors[main] - np.sum(np.abs(np.delete(cursors, main))))


def eye_centre(t, pulse, tap_mv, ui=UI, pre=PRE, post=POST, step=SEARCH_STEP):
    """Sampling instant within half a UI of the pulse peak that opens the DFE eye the most."""
    t, pulse = measure.trace(t, pulse)
    peak = t[np.argmax(pulse)]
    low = max(peak - ui / 2, t[0] + pre * ui)
    high = min(peak + ui / 2, t[-1] - post * ui)
    if low > high:
        raise ValueError("the pulse record is too short around its peak")
    best = None
    for instant in np.arange(low, high + step / 2, step):
        cursors = cursors_at(t, pulse, instant, ui, pre, post)
        tap = tap_code(cursors[pre + 1], tap_mv)
        eye = worst_eye(after_tap(cursors, pre, tap, tap_mv), pre)
        if best is None or eye > best[0]:
            best = (eye, float(instant))
    return best[1]


def bench_phase(instant, sample_delay, ui=UI, least=50e-12):
    """ck0 phase after the bit start that puts the sampling instant on instant."""
    phase = (instant - sample_delay) % ui
    return phase + ui if phase < least else phase


@dataclass
class Estimate:
    instant: float
    cursors_mv: np.ndarray
    main: int
    tap: int
    residual_mv: np.ndarray
    jitter_mv: float
    sigma_mv: float
    offset_mv: float
    opening_mv: float


def estimate(t, pulse_mv, tap_mv, frontend_noise_mv, slicer_noise_mv, offset_mv,
             ui=UI, jitter_rms=JITTER_RMS, ber=BER):
    """Opening at the slicer input at an estimated BER, at the instant the model chooses."""
    from model import stateye

    for name, value in (("front-end noise", frontend_noise_mv), ("slicer noise", slicer_noise_mv),
                        ("offset", offset_mv)):
        if value is None or not np.isfinite(value) or value < 0:
            raise ValueError(f"the {name} figure is missing or invalid ({value})")
    instant = eye_centre(t, pulse_mv, tap_mv, ui)
    cursors = cursors_at(t, pulse_mv, instant, ui)
    tap = tap_code(cursors[PRE + 1], tap_mv)
    residual = after_tap(cursors, PRE, tap, tap_mv)
    jitter = stateye.jitter_sigma_mv(t, pulse_mv, ui, instant, jitter_rms, PRE)
    sigma = float(np.sqrt(frontend_noise_mv ** 2 + slicer_noise_mv ** 2 + jitter ** 2))
    opening = stateye.opening_mv(residual, PRE, sigma, ber, offset_mv)
    return Estimate(instant, cursors, PRE, tap, residual, jitter, sigma, offset_mv, opening)


def levels(cursors, main, tap, tap_mv, bits, index):
    """Noise-free slicer input at bits[index] with the DFE tap, less the DC term.

    The source holds its last bit after the sequence, so later bits repeat it.
    """
    cursors = np.asarray(cursors, dtype=float)
    bits = np.asarray(bits)
    index = np.asarray(index, dtype=int)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty vector of 0 and 1")
    if index.size == 0 or index.min() - (cursors.size - 1 - main) < 1 or index.max() >= bits.size:
        raise ValueError("an index lies too near the start of the bits or beyond them")
    held = np.concatenate((bits, np.full(main, bits[-1]))).astype(float)
    values = np.zeros(index.size)
    for position, cursor in enumerate(cursors):
        values += cursor * held[index - (position - main)]
    values -= tap * tap_mv * (2.0 * held[index - 1] - 1.0)
    return values


def half_eyes(values, bits, halves):
    """Inner eye of each half, even and odd, in the unit of values."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    halves = np.asarray(halves)
    if not values.shape == bits.shape == halves.shape:
        raise ValueError("values, bits and halves differ in length")
    return {name: measure.inner_eye(values[halves == half], bits[halves == half])
            for half, name in ((0, "even"), (1, "odd"))}


def eye_error_pct(model_mv, lane_mv):
    """Model eye height against the transistors', in percent of the transistors'."""
    if not (np.isfinite(model_mv) and np.isfinite(lane_mv)):
        raise ValueError("an eye height is not a finite number")
    if lane_mv == 0:
        raise ValueError("the transistor eye height is zero, so no relative error exists")
    return float(100.0 * abs(model_mv - lane_mv) / abs(lane_mv))


def curve_value(light, level, x):
    """Static curve of the slicer input (mV) at light fractions x, straight beyond the sweep's ends."""
    light = np.asarray(light, dtype=float)
    level = np.asarray(level, dtype=float)
    x = np.asarray(x, dtype=float)
    low = (level[1] - level[0]) / (light[1] - light[0])
    high = (level[-1] - level[-2]) / (light[-1] - light[-2])
    inside = np.interp(x, light, level)
    return np.where(x < light[0], level[0] + (x - light[0]) * low,
                    np.where(x > light[-1], level[-1] + (x - light[-1]) * high, inside))


def curve_light(light, level, y):
    """Light fraction at which the static curve gives y (mV), straight beyond the sweep's ends.

    Where the curve is flat, as when the slice saturates on the short fibre's ones at slow, the
    first point of the flat run stands for it.
    """
    light = np.asarray(light, dtype=float)
    level = np.asarray(level, dtype=float)
    rising = np.concatenate(([True], np.diff(level) > 0))
    return curve_value(level[rising], light[rising], y)


def light_cursors(cursors_mv, light, level):
    """Pulse cursors as light fractions, taken through the curve's inverse from the zero level.

    The pulses start from a run of zeros, so each cursor already carries the curve's slope about
    the zero level. Mapping it back through the curve removes that, and the curve is applied once,
    after the cursors are summed.
    """
    zero = curve_value(light, level, 0.0)
    return curve_light(light, level, zero + np.asarray(cursors_mv, dtype=float))


def curve_levels(cursors_mv, main, tap, tap_mv, bits, index, light, level, shift=0.0):
    """Noise-free slicer input at bits[index]: light cursors summed, the static curve, then the tap.

    shift is a light fraction added to every bit, such as the rdac code's offset from the code
    at which the curve and the pulses were taken.
    """
    summed = levels(light_cursors(cursors_mv, light, level), main, 0, 0.0, bits, index)
    held = np.concatenate((np.asarray(bits), np.full(main, bits[-1]))).astype(float)
    return curve_value(light, level, summed + shift) - tap * tap_mv * (2.0 * held[np.asarray(index) - 1] - 1.0)
