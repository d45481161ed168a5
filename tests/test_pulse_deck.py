"""Clocked pulse runs"""

import numpy as np
import pytest

from bench import spice
from bench.blocks import pulse

UI = pulse.UI
VDD = 1.2
TEST_TAP = 24
MODE = {"pp_ua": 200.0, "ctle": 5, "gain": 2, "divide": 0, "load": 3}


def test_pulse_response_in_mv_from_bit_start():
    t = np.arange(0, 20 * UI, 1e-12)
    light = pulse.PULSE_BIT * UI + 3e-9
    shape = 0.2 * np.exp(-((t - light) / 300e-12) ** 2)
    ripple = 0.004 * np.sin(2 * np.pi * t / (2 * UI))
    data = {"time": t, "even": shape + ripple, "odd": shape - ripple}
    times, values = pulse.response(data, "long")
    assert times[np.argmax(values)] == pytest.approx(3e-9, abs=2e-12)
    assert values.max() == pytest.approx(200.0, rel=1e-3)


def test_pulse_tap_follows_the_model_and_keeps_a_floor():
    assert pulse.pulse_tap(22) == 22
    assert pulse.pulse_tap(-9) == 9
    assert pulse.pulse_tap(1) == pulse.PULSE_TAP_LEAST


def tapped_pulses(step_mv, code=TEST_TAP, delay=150e-12, flips=(1,), moves=None, shift=0.0, vdd=VDD):
    """Pulse records without and with the tap and its decisions.

    flips are the bits, from the main cursor, whose tap a decision of one steered, and moves
    the bits that the tap moved (flips when None).
    """
    t = np.arange(0, pulse.PULSE_BITS * UI + 2e-9, 2e-12)
    light = pulse.PULSE_BIT * UI + 2e-9 + shift
    shape = 0.4 * np.exp(-((t - light) / 250e-12) ** 2)
    plain = {"time": t, "even": shape - 0.3, "odd": shape - 0.3}

    # Find the main cursor among both halves' sampling instants
    instants = sorted((pulse.PULSE_PHASE + offset + delay + 2 * UI * index, half)
                      for offset, half in ((0.0, "even"), (UI, "odd")) for index in range(20))
    main = max(range(len(instants)), key=lambda index: np.interp(instants[index][0], t, shape))

    # Hold the tap at +code steps on the zeros, and at -code steps for one UI where it moved
    baseline = code * step_mv * 1e-3
    tapped = {"time": t, "even": plain["even"] + baseline, "odd": plain["odd"] + baseline,
              "steereven": np.zeros_like(t), "steerodd": np.zeros_like(t)}
    for bits, name, value in ((flips, "steer", vdd), (flips if moves is None else moves, "", -2 * baseline)):
        for bit in bits:
            instant, half = instants[main + bit]
            window = (t > instant - UI / 2) & (t < instant + UI / 2)
            tapped[name + half] = tapped[name + half] + np.where(window, value, 0.0)
    return plain, tapped


@pytest.mark.parametrize("shift", [0.0, UI])
def test_tap_in_lane_from_the_flip_after_the_one(shift):
    plain, tapped = tapped_pulses(2.2, shift=shift)
    step, ones = pulse.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)
    assert step == pytest.approx(2.2, rel=1e-6)
    assert ones == [0]


def test_tap_in_lane_follows_a_pre_cursor_decided_as_a_one():
    plain, tapped = tapped_pulses(2.2, flips=(0, 1))
    step, ones = pulse.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)
    assert step == pytest.approx(2.2, rel=1e-6)
    assert ones == [-1, 0]


def test_tap_in_lane_fails_when_the_tap_never_flips():
    plain, tapped = tapped_pulses(2.2, flips=())
    with pytest.raises(pulse.BlockError, match="did not follow"):
        pulse.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


def test_tap_in_lane_fails_when_the_tap_moves_without_a_decision():
    plain, tapped = tapped_pulses(2.2, moves=(1, 3))
    with pytest.raises(pulse.BlockError, match="decision of zero"):
        pulse.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


def test_tap_in_lane_fails_when_a_decision_does_not_move_the_tap():
    plain, tapped = tapped_pulses(2.2, flips=(1, 2), moves=(1,))
    with pytest.raises(pulse.BlockError, match="decision of one"):
        pulse.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


def test_tap_in_lane_fails_without_decisions():
    plain, tapped = tapped_pulses(2.2)
    del tapped["steerodd"]
    with pytest.raises(pulse.BlockError, match="no decisions"):
        pulse.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


@pytest.mark.parametrize("level", [VDD / 2, np.nan])
def test_tap_in_lane_fails_on_a_decision_at_mid_rail(level):
    plain, tapped = tapped_pulses(2.2)
    tapped["steereven"] = tapped["steereven"] + level
    with pytest.raises(pulse.BlockError, match="sits at"):
        pulse.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


def test_tap_in_lane_fails_on_a_one_before_the_light():
    plain, tapped = tapped_pulses(2.2, flips=(-4, 1), moves=(1,))
    with pytest.raises(pulse.BlockError, match="before the light"):
        pulse.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


def test_run_file_holds_the_bit_the_light_and_the_clock_delay():
    lines = pulse.run_text("short", MODE, -6, "Pulse run").splitlines()
    assert lines[0] == "* Pulse run"
    assert ".param pp=200u" in lines and ".param clock_delay=75.000p" in lines
    assert ".param stop=1.325e-08" in lines and ".param step=2e-11" in lines
    assert "Xchannel bits x channel_short" in lines
    assert lines[lines.index("Vbits bitsrc 0 pwl(") + 1].split()[1:] == [
        "0.000000e+00", "0", "4.980000e-09", "0", "5.020000e-09", "1", "5.605000e-09", "1", "5.645000e-09", "0",
        "1.125000e-08", "0", ")"]


def test_run_file_refuses_an_unknown_fibre():
    with pytest.raises(ValueError):
        pulse.run_text("medium", MODE, 0, "Pulse run")


def test_pulse_deck_runs_the_run_file_at_the_setting():
    setting = spice.Setting("/corner/header.spice", "/cells/cells.spice", 1.2)
    lines = spice.bench_deck(pulse.DECK, setting, pulse.run_text("long", MODE, 0, "Pulse run")).splitlines()
    assert lines.index(".include run.inc") > lines.index(f".include {spice.ROOT / 'bench' / 'slice_clocks.inc'}")
    assert ".tran 5p {stop} 0 {step}" in lines and "wrdata pulse.dat even odd steereven steerodd" in lines
