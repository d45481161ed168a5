"""Eye model tests"""

import numpy as np
import pytest

from model import eye_model

UI = eye_model.UI
STEP = 1e-12


def knotted(knots, span=4):
    """Piecewise-linear pulse through (time in UI, mV) knots, zero outside them."""
    times = np.array([time for time, _ in knots]) * UI
    values = np.array([value for _, value in knots], dtype=float)
    t = np.arange(-span * UI - 2 * UI, span * UI + 8 * UI, STEP)
    return t, np.interp(t, times, values, left=0.0, right=0.0)


# The peak is at 0, but a quarter UI later the first pre-cursor falls from 50
# to 10 mV while the main cursor only falls to 95 mV.
LATE_KNOTS = [(-2, 0), (-1, 50), (-0.75, 10), (0, 100), (0.25, 95), (1, 0), (2, 0)]


def test_cursors_at_known_instants_in_order():
    t, pulse = knotted([(-2, 0), (-1, 30), (0, 100), (1, 50), (2, -10), (3, 0)])
    cursors = eye_model.cursors_at(t, pulse, 0.0, pre=2, post=3)
    assert cursors == pytest.approx([0, 30, 100, 50, -10, 0], abs=1e-9)


def test_cursors_at_between_knots():
    t, pulse = knotted([(-1, 0), (0, 100), (1, 0)])
    cursors = eye_model.cursors_at(t, pulse, 0.25 * UI, pre=1, post=1)
    assert cursors == pytest.approx([25, 75, 0], abs=1e-6)


def test_cursors_outside_record_fail():
    t, pulse = knotted([(-1, 0), (0, 100), (1, 0)], span=2)
    with pytest.raises(ValueError):
        eye_model.cursors_at(t, pulse, 0.0, pre=6, post=1)
    with pytest.raises(ValueError):
        eye_model.cursors_at(t, np.full_like(pulse, np.nan), 0.0, pre=1, post=1)
    with pytest.raises(ValueError):
        eye_model.cursors_at(t[::-1], pulse, 0.0, pre=1, post=1)


def test_tap_code_rounds_clips_and_keeps_sign():
    assert eye_model.tap_code(50.0, 1.0) == 25
    assert eye_model.tap_code(-50.0, 1.0) == -25
    assert eye_model.tap_code(50.0, 2.0) == 12
    assert eye_model.tap_code(500.0, 1.0) == 63
    with pytest.raises(ValueError):
        eye_model.tap_code(50.0, 0.0)


def test_positive_tap_cancels_positive_post_cursor():
    residual = eye_model.after_tap([10, 100, 50, 5], 1, 25, 1.0)
    assert residual == pytest.approx([10, 100, 0, 5])
    assert eye_model.after_tap([10, 100, 50, 5], 1, -25, 1.0)[2] == pytest.approx(100)
    with pytest.raises(ValueError):
        eye_model.after_tap([10, 100], 1, 1, 1.0)


def test_worst_eye_takes_magnitudes():
    assert eye_model.worst_eye([10, 100, -20, 5], 1) == pytest.approx(65)


def test_eye_centre_moves_off_the_peak_to_drop_a_pre_cursor():
    t, pulse = knotted(LATE_KNOTS)
    instant = eye_model.eye_centre(t, pulse, tap_mv=1.0)
    assert instant == pytest.approx(0.25 * UI, abs=1.5 * STEP)


def test_eye_centre_stays_on_the_peak_when_the_tap_takes_the_post_cursor():
    mirrored = [(-time, value) for time, value in reversed(LATE_KNOTS)]
    t, pulse = knotted(mirrored)
    instant = eye_model.eye_centre(t, pulse, tap_mv=1.0)
    assert instant == pytest.approx(0.0, abs=1.5 * STEP)


def test_eye_centre_needs_a_record_around_the_peak():
    t, pulse = knotted(LATE_KNOTS)
    keep = t < 2 * UI
    with pytest.raises(ValueError):
        eye_model.eye_centre(t[keep], pulse[keep], tap_mv=1.0)


def test_bench_phase_subtracts_the_delay():
    assert eye_model.bench_phase(2800e-12, 139e-12) == pytest.approx(161e-12)
    assert eye_model.bench_phase(2800e-12, 78e-12) == pytest.approx(222e-12)
    assert eye_model.bench_phase(2680e-12, 139e-12) == pytest.approx(666e-12)


def test_levels_with_tap_known_eye():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1])
    index = np.arange(2, 14)
    values = eye_model.levels([10, 100, 40], 1, 20, 1.0, bits, index)
    expected = 10 * bits[index + 1] + 100 * bits[index] + 20
    assert values == pytest.approx(expected)
    assert eye_model.half_eyes(values, bits[index], index % 2) == {"even": pytest.approx(90),
                                                                   "odd": pytest.approx(90)}


def test_levels_with_wrong_tap_sign_close_the_eye():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1])
    index = np.arange(2, 14)
    values = eye_model.levels([10, 100, 40], 1, -20, 1.0, bits, index)
    expected = 10 * bits[index + 1] + 100 * bits[index] + 80 * bits[index - 1] - 20
    assert values == pytest.approx(expected)
    eyes = eye_model.half_eyes(values, bits[index], index % 2)
    assert max(eyes.values()) < 90 - 30


def test_levels_hold_the_last_bit():
    bits = np.array([0, 0, 1, 0, 1])
    values = eye_model.levels([7, 100, 0], 1, 0, 1.0, bits, np.array([4]))
    assert values == pytest.approx([107])


def test_levels_reject_garbled_bits_and_index():
    bits = np.array([0, 1, 1, 0, 1])
    with pytest.raises(ValueError):
        eye_model.levels([10, 100, 40], 1, 0, 1.0, np.array([0, 2, 1]), np.array([1]))
    with pytest.raises(ValueError):
        eye_model.levels([10, 100, 40], 1, 0, 1.0, bits, np.array([0]))
    with pytest.raises(ValueError):
        eye_model.levels([10, 100, 40], 1, 0, 1.0, bits, np.array([5]))


def test_half_eyes_keep_each_half_in_both_orders():
    values = np.array([50, -40, 70, -30, 60, -20])
    bits = np.array([1, 0, 1, 0, 1, 0])
    halves = np.array([0, 0, 0, 1, 1, 1])
    eyes = eye_model.half_eyes(values, bits, halves)
    assert eyes == {"even": pytest.approx(90), "odd": pytest.approx(80)}
    eyes = eye_model.half_eyes(values, bits, 1 - halves)
    assert eyes == {"even": pytest.approx(80), "odd": pytest.approx(90)}
    with pytest.raises(ValueError):
        eye_model.half_eyes(values[:-1], bits, halves)


def test_eye_error_relative_to_the_transistors():
    assert eye_model.eye_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert eye_model.eye_error_pct(100.0, 90.0) == pytest.approx(100 / 9)
    assert eye_model.eye_error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert eye_model.eye_error_pct(50.0, -50.0) == pytest.approx(200.0)


def test_eye_error_fails_without_a_transistor_eye():
    with pytest.raises(ValueError):
        eye_model.eye_error_pct(90.0, 0.0)
    with pytest.raises(ValueError):
        eye_model.eye_error_pct(float("nan"), 100.0)


def test_estimate_fails_without_slicer_noise():
    t, pulse = knotted(LATE_KNOTS)
    with pytest.raises(ValueError):
        eye_model.estimate(t, pulse, 1.0, 1.0, None, 1.0)
    with pytest.raises(ValueError):
        eye_model.estimate(t, pulse, 1.0, 1.0, float("nan"), 1.0)


def test_estimate_known_opening_without_noise():
    t, pulse = knotted(LATE_KNOTS)
    result = eye_model.estimate(t, pulse, 1.0, 0.0, 0.0, 2.0, jitter_rms=0.0)
    assert result.instant == pytest.approx(0.25 * UI, abs=1.5 * STEP)
    assert result.tap == 0
    assert result.opening_mv == pytest.approx(72.5 - 4.0, abs=0.5)


def test_pulse_sum_adds_every_whole_ui():
    t, pulse = knotted([(-2, 0), (-1, 30), (0, 100), (1, 50), (2, -10), (3, 0)])
    assert eye_model.pulse_sum(t, pulse, 0.0) == pytest.approx(170.0, abs=1e-6)
    assert eye_model.pulse_sum(t, pulse, 0.5 * UI) == pytest.approx(170.0, abs=1e-6)
    assert eye_model.pulse_sum(t, 2 * pulse, 0.0) == pytest.approx(340.0, abs=1e-6)


def test_curve_after_light_cursors_reproduces_a_tanh_slice():
    print("test: a tanh slice after a linear channel, modelled from a pulse taken after zeros")
    from model import prbs
    light = np.linspace(-0.3, 1.3, 81)
    scale = 200.0

    def slice_mv(x):
        return scale * np.tanh(1.5 * (x - 0.5))

    level = slice_mv(light)
    channel = np.array([0.05, 0.2, 0.55, 0.25, -0.05])
    main = 2

    # pulse of one bit after zeros, as the block runs take it, which carries the curve once
    pulse = slice_mv(channel) - slice_mv(0.0)
    bits = prbs.prbs7(200)
    index = np.arange(20, 180)
    truth = np.zeros(index.size)
    for position, cursor in enumerate(channel):
        truth += cursor * bits[index - (position - main)]
    truth = slice_mv(truth)

    modelled = eye_model.curve_levels(pulse, main, 0, 1.0, bits, index, light, level)
    assert np.max(np.abs(modelled - truth)) < 0.5

    # superposing the pulses alone misses the compression
    linear = eye_model.levels(pulse, main, 0, 1.0, bits, index) + slice_mv(0.0)
    assert np.max(np.abs(linear - truth)) > 15.0


def test_curve_is_straight_beyond_the_sweep():
    light = np.array([0.0, 0.5, 1.0])
    level = np.array([-100.0, 0.0, 50.0])
    assert eye_model.curve_value(light, level, -0.5) == pytest.approx(-200.0)
    assert eye_model.curve_value(light, level, 1.5) == pytest.approx(100.0)
    assert eye_model.curve_light(light, level, 25.0) == pytest.approx(0.75)


def test_flat_top_of_the_curve_inverts_to_its_first_point():
    light = np.array([0.0, 0.5, 1.0, 1.2, 1.4])
    level = np.array([-100.0, 0.0, 80.0, 80.0, 80.0])
    assert eye_model.curve_light(light, level, 80.0) == pytest.approx(1.0)
    assert eye_model.curve_light(light, level, 40.0) == pytest.approx(0.75)
