# Statistical eye tests
import itertools

import numpy as np
import pytest
from scipy import stats

from model import stateye

UI = 625e-12
SIGMA = 2.0


def inner_eye(cursors, main):
    """Worst one level less worst zero level over every bit pattern."""
    patterns = np.array(list(itertools.product((0, 1), repeat=len(cursors))))
    levels = patterns @ np.asarray(cursors, dtype=float)
    ones = patterns[:, main] == 1
    return levels[ones].min() - levels[~ones].max()


# Two cursors with Gaussian noise

@pytest.mark.parametrize("cursors, main", [([120.0, 35.0], 0), ([120.0, -35.0], 0),
                                           ([35.0, 120.0], 1), ([-35.0, 120.0], 1),
                                           ([50.0, 18.0], 0), ([18.0, 50.0], 1)])
@pytest.mark.parametrize("ber", [1e-12, 1e-6])
def test_two_cursor_opening(cursors, main, ber):
    main_mv = cursors[main]
    other_mv = abs(cursors[1 - main])
    opening = stateye.opening_mv(cursors, main, SIGMA, ber)

    # Only the inner half of each level reaches ber, because the other half
    # lies more than 9 sigma further out. That half carries probability 1/2.
    expected = main_mv - other_mv - 2 * SIGMA * stats.norm.isf(2 * ber)
    print(f"cursors {cursors} main {main} ber {ber:g}: opening {opening:.6f} mV, expected {expected:.6f} mV")
    assert opening == pytest.approx(expected, abs=1e-6)

    # Check that ber itself in place of 2 ber is told apart
    assert abs(opening - (main_mv - other_mv - 2 * SIGMA * stats.norm.isf(ber))) > 0.1


def test_single_level_opening():
    opening = stateye.opening_mv([0.0, 80.0, 0.0], 1, SIGMA)
    expected = 80.0 - 2 * SIGMA * stats.norm.isf(1e-12)
    print(f"no ISI: opening {opening:.6f} mV, expected {expected:.6f} mV")
    assert opening == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("offset", [3.0, -3.0, 0.25])
def test_offset_subtracts_twice_its_magnitude(offset):
    cursors = [12.0, 90.0, 25.0]
    clean = stateye.opening_mv(cursors, 1, SIGMA)
    shifted = stateye.opening_mv(cursors, 1, SIGMA, offset_mv=offset)
    print(f"offset {offset} mV: opening {clean:.4f} -> {shifted:.4f} mV")
    assert shifted == pytest.approx(clean - 2 * abs(offset), abs=1e-9)


def test_closed_eye_is_negative():
    opening = stateye.opening_mv([40.0, 30.0, 25.0], 0, SIGMA)
    print(f"closed eye: opening {opening:.4f} mV")
    assert opening == pytest.approx(40.0 - 55.0 - 2 * SIGMA * stats.norm.isf(4e-12), abs=1e-6)


# Noise-free eye

@pytest.mark.parametrize("cursors, main", [([8.0, -15.0, 100.0, 27.0, -6.0, 11.0], 2),
                                           ([100.0, -15.0, 8.0, 27.0, -6.0, 11.0], 0),
                                           ([8.0, -15.0, 11.0, 27.0, -6.0, 100.0], 5)])
def test_noise_free_opening_is_inner_eye(cursors, main):
    opening = stateye.opening_mv(cursors, main, 0.0)
    expected = inner_eye(cursors, main)
    print(f"main {main}: opening {opening:.6f} mV, every pattern {expected:.6f} mV")
    assert opening == pytest.approx(expected, abs=1e-9)


def test_noise_free_opening_on_the_grid():
    generator = np.random.default_rng(5)
    cursors = generator.uniform(-6.0, 6.0, 16)
    cursors[3] = 150.0
    assert cursors.size - 1 > stateye.ENUMERATION_LIMIT
    opening = stateye.opening_mv(cursors, 3, 0.0)
    expected = inner_eye(cursors, 3)
    print(f"16 cursors: opening {opening:.4f} mV, every pattern {expected:.4f} mV")
    assert opening == pytest.approx(expected, abs=0.02)


def test_rare_patterns_fall_below_the_ber():
    # Leave out the one pattern in 2^44 that is rarer than 1e-12, so the eye
    # is set by the 44 patterns with exactly one bit against it.
    cursors = [100.0] + [1.0] * 44
    opening = stateye.opening_mv(cursors, 0, 0.0)
    print(f"44 equal cursors: opening {opening:.4f} mV, worst case {100.0 - 44.0} mV")
    assert stats.binom.cdf(0, 44, 0.5) < 1e-12 < stats.binom.cdf(1, 44, 0.5)
    assert opening == pytest.approx(100.0 - 42.0, abs=0.02)


def test_grid_agrees_with_enumeration(monkeypatch):
    cursors = [3.0, -9.0, 120.0, 30.0, -12.0, 7.0, 4.0, -2.0, 1.5, 0.5]
    exact = stateye.opening_mv(cursors, 2, SIGMA)
    monkeypatch.setattr(stateye, "ENUMERATION_LIMIT", 0)
    gridded = stateye.opening_mv(cursors, 2, SIGMA)
    print(f"enumerated {exact:.5f} mV, gridded {gridded:.5f} mV")
    assert gridded == pytest.approx(exact, abs=0.01)


# BER at a threshold

def test_ber_at_threshold():
    level = 10.0
    assert stateye.ber_at([2 * level], 0, SIGMA) == pytest.approx(stats.norm.sf(level / SIGMA), rel=1e-9)

    # Move the threshold up and expect the one level to dominate
    threshold = 3.0
    expected = 0.5 * (stats.norm.sf((level - threshold) / SIGMA) + stats.norm.sf((level + threshold) / SIGMA))
    ber = stateye.ber_at([2 * level, 0.0], 0, SIGMA, threshold)
    print(f"threshold {threshold} mV: ber {ber:.4e}, expected {expected:.4e}")
    assert ber == pytest.approx(expected, rel=1e-9)
    assert stateye.ber_at([2 * level, 0.0], 0, SIGMA, -threshold) == pytest.approx(expected, rel=1e-9)


def test_ber_at_the_eye_edge():
    cursors = [10.0, 90.0, 30.0]
    opening = stateye.opening_mv(cursors, 1, SIGMA, 1e-9)
    ber = stateye.ber_at(cursors, 1, SIGMA, opening / 2)
    print(f"edge of a {opening:.4f} mV eye: ber {ber:.4e}")
    assert ber == pytest.approx(0.5e-9, rel=1e-6)


# Jitter

def triangle(rise_slope, fall_slope, peak):
    """Pulse rising from 0 to peak and falling back to zero, in mV against s."""
    t = np.arange(0.0, 12 * UI, UI / 100)
    height = rise_slope * peak
    pulse = np.where(t < peak, rise_slope * t, height - fall_slope * (t - peak))
    return t, np.maximum(pulse, 0.0), height / fall_slope + peak


def test_jitter_of_a_ramp():
    # Rise 2.5 UI, fall 3.5 UI, cursors a quarter UI past each whole UI
    rise, fall = 40.0 / UI, 100.0 / (3.5 * UI)
    t, pulse, end = triangle(rise, fall, 2.5 * UI)
    assert end == pytest.approx(6 * UI)
    jitter = 3e-12

    sigma = stateye.jitter_sigma_mv(t, pulse, UI, 2.25 * UI, jitter, 2)
    expected = np.sqrt(3 * rise ** 2 + 3 * fall ** 2) / 2 * jitter
    print(f"ramp, main 2: sigma {sigma:.6f} mV, expected {expected:.6f} mV")
    assert sigma == pytest.approx(expected, rel=1e-6)

    # Drop the pre-cursors and expect one rising slope
    sigma = stateye.jitter_sigma_mv(t, pulse, UI, 2.25 * UI, jitter, 0)
    expected = np.sqrt(rise ** 2 + 3 * fall ** 2) / 2 * jitter
    print(f"ramp, main 0: sigma {sigma:.6f} mV, expected {expected:.6f} mV")
    assert sigma == pytest.approx(expected, rel=1e-6)

    # Scale with the jitter
    assert stateye.jitter_sigma_mv(t, pulse, UI, 2.25 * UI, 2 * jitter, 0) == pytest.approx(2 * sigma, rel=1e-12)


def test_flat_top_has_no_jitter():
    t = np.arange(0.0, 8 * UI, UI / 50)
    pulse = np.full(t.size, 60.0)
    assert stateye.jitter_sigma_mv(t, pulse, UI, 3 * UI, 3e-12, 2) == pytest.approx(0.0, abs=1e-9)


# Garbled input

@pytest.mark.parametrize("cursors, main, sigma, ber, offset", [
    ([], 0, SIGMA, 1e-12, 0.0),
    ([[10.0, 80.0]], 0, SIGMA, 1e-12, 0.0),
    ([10.0, np.nan, 5.0], 1, SIGMA, 1e-12, 0.0),
    ([10.0, 80.0, np.inf], 1, SIGMA, 1e-12, 0.0),
    ([10.0, 80.0], -1, SIGMA, 1e-12, 0.0),
    ([10.0, 80.0], 2, SIGMA, 1e-12, 0.0),
    ([10.0, 80.0], 1.5, SIGMA, 1e-12, 0.0),
    ([10.0, 80.0], 1, -SIGMA, 1e-12, 0.0),
    ([10.0, 80.0], 1, np.nan, 1e-12, 0.0),
    ([10.0, 80.0], 1, SIGMA, 0.0, 0.0),
    ([10.0, 80.0], 1, SIGMA, 0.5, 0.0),
    ([10.0, 80.0], 1, SIGMA, -1e-12, 0.0),
    ([10.0, 80.0], 1, SIGMA, np.nan, 0.0),
    ([10.0, 80.0], 1, SIGMA, 1e-12, np.nan),
])
def test_garbled_opening_fails(cursors, main, sigma, ber, offset):
    with pytest.raises((ValueError, TypeError)):
        stateye.opening_mv(cursors, main, sigma, ber, offset)


@pytest.mark.parametrize("sigma", [0.0, -1.0, np.nan])
def test_ber_needs_noise(sigma):
    with pytest.raises(ValueError):
        stateye.ber_at([10.0, 80.0], 1, sigma)


def test_garbled_pulse_fails():
    t, pulse, _ = triangle(40.0 / UI, 15.0 / UI, 2.5 * UI)
    good = dict(t=t, pulse_mv=pulse, ui=UI, instant=2.25 * UI, jitter_rms_s=3e-12, main=2)
    stateye.jitter_sigma_mv(**good)
    broken = [
        dict(t=t[::-1]),
        dict(t=t[:-1]),
        dict(pulse_mv=np.where(t > 5 * UI, np.nan, pulse)),
        dict(ui=0.0),
        dict(ui=-UI),
        dict(instant=np.nan),
        dict(instant=20 * UI),
        dict(main=3),
        dict(main=-1),
        dict(jitter_rms_s=-1e-12),
        dict(t=[], pulse_mv=[]),
    ]
    for change in broken:
        print(f"garbled pulse: {sorted(change)}")
        with pytest.raises(ValueError):
            stateye.jitter_sigma_mv(**{**good, **change})
