"""Lane measurement tests"""

import numpy as np
import pytest

from model import measure

UI = 625e-12


def square(period, cycles, points=200, high=1.2, delay=0.0):
    t = np.linspace(0, period * cycles, cycles * points + 1)
    phase = ((t - delay) / period) % 1.0
    return t, np.where(phase < 0.5, high, 0.0)


def test_crossings_rise_and_fall():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * np.pi * t / 2e-9)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    assert rise == pytest.approx([2e-9 / 12, 2e-9 + 2e-9 / 12], abs=2e-13)
    assert fall == pytest.approx([5 * 2e-9 / 12, 2e-9 + 5 * 2e-9 / 12], abs=2e-13)


def test_crossings_reject_garbled_traces():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.crossings(t, np.full(11, np.nan), 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], np.zeros(11), 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings(t, np.zeros(10), 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings(t, np.zeros(11), 0.5, "both")


def test_sample_outside_trace_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.sample(t, t, [2e-9])


def test_read_words_takes_falling_edges_in_bit_order():
    period = 5e-9
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 1, 1, 0, 0, 0, 0]]
    t, clock = square(period, len(words))
    # data moves just after each rising edge, so a read on the rising edge sees the old word
    data = []
    for bit in range(8):
        line = np.zeros_like(t)
        for index, word in enumerate(words):
            line[t >= index * period + 0.1 * period] = 1.2 * word[bit]
        data.append(line)
    bits = measure.read_words(t, clock, data, 0.6)
    assert bits.tolist() == sum(words, [])


def test_read_words_needs_data_and_a_clock():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.read_words(t, np.zeros(11), [np.zeros(11)], 0.6)
    with pytest.raises(ValueError):
        measure.read_words(t, np.sin(t * 1e10), [], 0.6)


def prbs_like(count, seed=3):
    return np.random.default_rng(seed).integers(0, 2, count).astype(np.uint8)


def test_compare_finds_shift_and_counts_errors():
    sent = prbs_like(300)
    received = sent[17:].copy()
    received[[60, 100, 101]] ^= 1
    errors, bits, shift = measure.compare(sent, received, settle=40, least=127)
    assert (errors, shift) == (3, 17)
    assert bits == 300 - 40


def test_compare_skips_errors_while_settling():
    sent = prbs_like(300)
    received = sent.copy()
    received[:40] ^= 1
    errors, bits, shift = measure.compare(sent, received, settle=40, least=127)
    assert (errors, bits, shift) == (0, 260, 0)


def test_compare_counts_inverted_stream_as_errors():
    sent = prbs_like(300)
    errors, bits, _ = measure.compare(sent, 1 - sent, settle=40, least=127)
    assert errors > bits // 4


def test_compare_fails_when_too_few_bits_or_garbled():
    sent = prbs_like(100)
    with pytest.raises(ValueError):
        measure.compare(sent, sent, settle=40, least=127)
    with pytest.raises(ValueError):
        measure.compare(sent, np.full(100, 2), settle=0, least=10)
    with pytest.raises(ValueError):
        measure.compare(sent, np.array([]), settle=0, least=1)


def test_energy_per_bit_known_current():
    t = np.linspace(0, 20 * UI, 2001)
    current = np.full_like(t, 1e-3)
    energy = measure.energy_per_bit(t, current, 1.2, 5 * UI, 15 * UI, UI)
    assert energy == pytest.approx(1.2e-3 * UI, rel=1e-6)


def test_energy_per_bit_uses_window():
    t = np.linspace(0, 20 * UI, 2001)
    current = np.where(t < 10 * UI, 1e-3, 3e-3)
    early = measure.energy_per_bit(t, current, 1.2, 0, 10 * UI, UI)
    late = measure.energy_per_bit(t, current, 1.2, 10 * UI, 20 * UI, UI)
    assert late / early == pytest.approx(3, rel=0.01)


def test_energy_per_bit_rejects_wrong_sign_and_window():
    t = np.linspace(0, 20 * UI, 2001)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, np.full_like(t, -1e-3), 1.2, 0, 10 * UI, UI)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, np.full_like(t, 1e-3), 1.2, 0, 30 * UI, UI)


def test_align_finds_lag_and_sign():
    bits = prbs_like(200)
    values = 0.05 * (2.0 * bits[5:185] - 1.0)
    assert measure.align(values, bits, range(-10, 11)) == 5
    assert measure.align(-values, bits, range(-10, 11)) != 5


def test_inner_eye_known_levels_in_any_order():
    values = np.array([0.05, 0.09, -0.03, -0.08, 0.07])
    bits = np.array([1, 1, 0, 0, 1])
    assert measure.inner_eye(values, bits) == pytest.approx(0.08)
    order = np.array([4, 2, 0, 3, 1])
    assert measure.inner_eye(values[order], bits[order]) == pytest.approx(0.08)
    assert measure.inner_eye(-values, 1 - bits) == pytest.approx(0.08)


def test_inner_eye_closed_is_negative():
    assert measure.inner_eye([0.01, 0.02], [1, 0]) == pytest.approx(-0.01)


def test_inner_eye_needs_both_levels():
    with pytest.raises(ValueError):
        measure.inner_eye([0.1, 0.2], [1, 1])
    with pytest.raises(ValueError):
        measure.inner_eye([0.1], [1, 0])


def test_worst_in_both_orders():
    assert measure.worst({"even": 0.03, "odd": 0.05}) == ("even", 0.03)
    assert measure.worst({"odd": 0.05, "even": 0.03}) == ("even", 0.03)
    assert measure.worst({"even": 0.05, "odd": 0.03}) == ("odd", 0.03)
    with pytest.raises(ValueError):
        measure.worst({})


def test_post_cursor_for_each_current_bit_known_answer():
    print("test: fitting the post-cursor for each current bit on a level-dependent channel")
    from model import prbs
    bits = prbs.prbs7(300)
    index = np.arange(10, 290)
    current = bits[index]
    previous = bits[index - 1]
    values = -50.0 + 200.0 * current + 30.0 * bits[index + 1] + np.where(current == 1, 8.0, -4.0) * previous
    values += -6.0 * bits[index - 2]
    figures = measure.post_by_current_bit(values, bits, index)
    assert figures["post_one_mv"] == pytest.approx(8.0, abs=1e-6)
    assert figures["post_zero_mv"] == pytest.approx(-4.0, abs=1e-6)
    # about half of the 12 mV interaction with the previous bit lands in the main cursor
    assert figures["main_mv"] == pytest.approx(206.0, abs=2.0)


def test_post_cursor_fit_refuses_too_few_values():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0], dtype=np.uint8)
    with pytest.raises(ValueError):
        measure.post_by_current_bit(np.zeros(3), bits, np.array([6, 7, 8]))
