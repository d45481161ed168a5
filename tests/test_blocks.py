"""Block measurement tests"""

import numpy as np
import pytest

from model import blocks, spice

UI = blocks.UI
VDD = 1.2


class Logged:
    """Stands for an ngspice result: named values as its log printed them."""

    def __init__(self, values):
        self.values = values
        self.folder = "test"

    def measure(self, name):
        if name not in self.values:
            raise spice.SpiceError(f"measure {name} missing")
        return self.values[name]


def sweep_log(gain=3.0, lsb=2.4, zero=100.0, codes=(35, 43), light=blocks.LIGHT_STEP_UA):
    """Slicer input in V at each code and with extra light, from a linear front end."""
    def slicer(code, extra=0.0):
        return gain * (zero - code * lsb + extra) * 1e-3
    values = {}
    for index, code in enumerate(codes):
        values[f"code{index}"] = code
        values[f"sweep{index}"] = slicer(code)
        values[f"other{index}"] = slicer(code)
    values["lit"] = slicer(codes[-1], light)
    return values


def test_dc_figures_recover_gain_lsb_and_zero():
    figures = blocks.dc_figures(Logged(sweep_log()), {"pp_ua": 200.0})
    assert figures["gain_mv_per_ua"] == pytest.approx(3.0)
    assert figures["lsb_ua"] == pytest.approx(2.4)
    assert figures["zero_ua"] == pytest.approx(100.0)


def test_dc_figures_other_values():
    figures = blocks.dc_figures(Logged(sweep_log(gain=1.5, lsb=2.0, zero=140.0, codes=(66, 74))),
                                {"pp_ua": 400.0})
    assert figures["gain_mv_per_ua"] == pytest.approx(1.5)
    assert figures["lsb_ua"] == pytest.approx(2.0)
    assert figures["zero_ua"] == pytest.approx(140.0)


def test_dc_figures_reject_wrong_polarity():
    with pytest.raises(blocks.BlockError):
        blocks.dc_figures(Logged(sweep_log(gain=-3.0)), {"pp_ua": 200.0})
    with pytest.raises(blocks.BlockError):
        blocks.dc_figures(Logged(sweep_log(lsb=-2.4)), {"pp_ua": 200.0})


def test_dc_figures_fail_on_a_missing_value():
    values = sweep_log()
    del values["lit"]
    with pytest.raises(spice.SpiceError):
        blocks.dc_figures(Logged(values), {"pp_ua": 200.0})


def tap_log(step_even=1.0, step_odd=1.0, steer_even=VDD, steer_odd=VDD):
    """Averages of both halves without and with the tap, its sign bit set."""
    sign_even = 1 if steer_even > VDD / 2 else -1
    sign_odd = 1 if steer_odd > VDD / 2 else -1
    values = {"evenoff": 0.030, "oddoff": 0.031}
    values["evenon"] = values["evenoff"] + sign_even * step_even * blocks.TAP_CODE * 1e-3
    values["oddon"] = values["oddoff"] + sign_odd * step_odd * blocks.TAP_CODE * 1e-3
    for state in ("off", "on"):
        values.update({f"steereven{state}": steer_even, f"steerodd{state}": steer_odd})
    return values


def test_tap_step_per_code_per_side():
    assert blocks.tap_step(Logged(tap_log()), VDD) == pytest.approx(1.0)
    assert blocks.tap_step(Logged(tap_log(2.0, 2.0, 0.0, VDD)), VDD) == pytest.approx(2.0)


def test_tap_step_fails_on_sign_metastability_or_mismatch():
    values = tap_log()
    values["evenon"], values["oddon"] = values["evenoff"] - 0.02, values["oddoff"] - 0.02
    with pytest.raises(blocks.BlockError):
        blocks.tap_step(Logged(values), VDD)
    with pytest.raises(blocks.BlockError):
        blocks.tap_step(Logged(tap_log(steer_even=0.6)), VDD)
    values = tap_log()
    values["steeroddon"] = 0.0
    with pytest.raises(blocks.BlockError):
        blocks.tap_step(Logged(values), VDD)
    with pytest.raises(blocks.BlockError):
        blocks.tap_step(Logged(tap_log(1.0, 1.3)), VDD)
    with pytest.raises(blocks.BlockError):
        blocks.tap_step(Logged(tap_log(1.3, 1.0)), VDD)


def test_periodic_baseline_removes_ripple_only():
    t = np.arange(0, 40 * UI, 1e-12)
    ripple = 0.005 * np.sin(2 * np.pi * t / (2 * UI)) + 0.002 * np.sin(2 * np.pi * t / UI + 0.3)
    step = np.where(t > 10 * UI, 0.1 * (1 - np.exp(-(t - 10 * UI) / UI)), 0.0)
    result = blocks.periodic_baseline(t, ripple + step - 0.05, 6 * UI, 2 * UI)
    assert result == pytest.approx(step, abs=2e-6)


def test_periodic_baseline_rejects_a_window_outside_the_record():
    t = np.linspace(0, 10 * UI, 1001)
    with pytest.raises(ValueError):
        blocks.periodic_baseline(t, np.zeros_like(t), 9 * UI, 2 * UI)
    with pytest.raises(ValueError):
        blocks.periodic_baseline(t, np.zeros_like(t), 2 * UI, 0.0)
    with pytest.raises(ValueError):
        blocks.periodic_baseline(t, np.full_like(t, np.nan), 2 * UI, 2 * UI)


def test_pulse_response_in_mv_from_bit_start():
    t = np.arange(0, 20 * UI, 1e-12)
    light = blocks.PULSE_BIT * UI + 3e-9
    pulse = 0.2 * np.exp(-((t - light) / 300e-12) ** 2)
    ripple = 0.004 * np.sin(2 * np.pi * t / (2 * UI))
    data = {"time": t, "even": pulse + ripple, "odd": pulse - ripple}
    times, values = blocks.pulse_response(data, "long")
    assert times[np.argmax(values)] == pytest.approx(3e-9, abs=2e-12)
    assert values.max() == pytest.approx(200.0, rel=1e-3)


def test_noise_figure_integrates_to_the_stop_frequency():
    f = np.logspace(6, np.log10(blocks.NOISE_DECK_STOP), 200)
    data = {"noise.dat": {"frequency": f, "onoise_spectrum": np.full_like(f, 1e-9)}}
    rms = blocks.noise_figure(data)
    assert rms == pytest.approx(1e-9 * np.sqrt(blocks.NOISE_STOP - f[0]) * 1e3, rel=1e-6)


def test_noise_figure_fails_on_a_garbled_record():
    f = np.logspace(6, 10.3, 50)
    with pytest.raises(blocks.BlockError):
        blocks.noise_figure({"noise.dat": {"frequency": f}})
    with pytest.raises(ValueError):
        blocks.noise_figure({"noise.dat": {"frequency": f, "onoise_spectrum": np.full_like(f, np.nan)}})


def test_missing_slicer_noise_figure_fails(monkeypatch):
    from model import slicer_noise

    monkeypatch.setattr(slicer_noise, "measure", lambda *args: {"offset_mv": 0.5})
    with pytest.raises(blocks.BlockError):
        blocks.slicer_noise("header", "netlist", VDD, "folder")
    monkeypatch.setattr(slicer_noise, "measure", lambda *args: {"noise_mv": float("nan"), "offset_mv": 0.5})
    with pytest.raises(blocks.BlockError):
        blocks.slicer_noise("header", "netlist", VDD, "folder")


def test_codes_near_the_mean_and_the_floor():
    assert blocks.mean_code(200.0) == 79
    assert blocks.mean_code(400.0) == 146
    assert blocks.floor_code(200.0) == 39
    assert blocks.floor_code(400.0) == 66


def test_dc_pins_put_rdac_and_tap_on_sources():
    codes = {"rdac": 79, "ctle": 9, "gain": 2, "divide": 0, "load": 3, "tap": 0, "thr_d0": 0, "thr_e0": 0, "thr_d1": 0, "thr_e1": 0}
    pins = blocks.dc_pins(codes)
    assert pins[:8] == [f"rb{bit}" for bit in range(8)]
    assert pins[8:12] == ["vdd", "vss", "vss", "vdd"]
    assert pins[12:18] == [f"tb{bit}" for bit in range(6)]
    assert pins[18] == "vdd"
    assert len(pins) == len(blocks.code_pins(codes))


def test_run_all_returns_every_result_by_name():
    results = blocks.run_all([("a", lambda: 1), ("b", lambda: 2), ("c", lambda: 3)])
    assert results == {"a": 1, "b": 2, "c": 3}


def test_run_all_runs_what_follow_adds():
    added = []

    def follow(name, results):
        if "a" in results and "b" in results and not added:
            added.append("c")
            return [("c", lambda: results["a"] + results["b"])]
        return []
    results = blocks.run_all([("a", lambda: 1), ("b", lambda: 2)], follow)
    assert results == {"a": 1, "b": 2, "c": 3}


def test_pulse_tap_follows_the_model_and_keeps_a_floor():
    assert blocks.pulse_tap(22) == 22
    assert blocks.pulse_tap(-9) == 9
    assert blocks.pulse_tap(1) == blocks.PULSE_TAP_LEAST


def test_run_all_raises_the_first_failure():
    def fail():
        raise blocks.BlockError("no figure")
    with pytest.raises(blocks.BlockError):
        blocks.run_all([("a", lambda: 1), ("b", fail)])


TEST_TAP = 24


def tapped_pulses(step_mv, code=TEST_TAP, delay=150e-12, flips=(1,), moves=None, shift=0.0, vdd=VDD):
    """Pulse records without and with the tap and its decisions.

    flips are the bits, from the main cursor, whose tap a decision of one steered, and moves
    the bits that the tap moved (flips when None).
    """
    t = np.arange(0, blocks.PULSE_BITS * UI + 2e-9, 2e-12)
    light = blocks.PULSE_BIT * UI + 2e-9 + shift
    pulse = 0.4 * np.exp(-((t - light) / 250e-12) ** 2)
    plain = {"time": t, "even": pulse - 0.3, "odd": pulse - 0.3}

    # Find the main cursor among both halves' sampling instants
    instants = sorted((blocks.PULSE_PHASE + offset + delay + 2 * UI * index, half)
                      for offset, half in ((0.0, "even"), (UI, "odd")) for index in range(20))
    main = max(range(len(instants)), key=lambda index: np.interp(instants[index][0], t, pulse))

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
    step, ones = blocks.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)
    assert step == pytest.approx(2.2, rel=1e-6)
    assert ones == [0]


def test_tap_in_lane_follows_a_pre_cursor_decided_as_a_one():
    plain, tapped = tapped_pulses(2.2, flips=(0, 1))
    step, ones = blocks.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)
    assert step == pytest.approx(2.2, rel=1e-6)
    assert ones == [-1, 0]


def test_tap_in_lane_fails_when_the_tap_never_flips():
    plain, tapped = tapped_pulses(2.2, flips=())
    with pytest.raises(blocks.BlockError, match="did not follow"):
        blocks.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


def test_tap_in_lane_fails_when_the_tap_moves_without_a_decision():
    plain, tapped = tapped_pulses(2.2, moves=(1, 3))
    with pytest.raises(blocks.BlockError, match="decision of zero"):
        blocks.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


def test_tap_in_lane_fails_when_a_decision_does_not_move_the_tap():
    plain, tapped = tapped_pulses(2.2, flips=(1, 2), moves=(1,))
    with pytest.raises(blocks.BlockError, match="decision of one"):
        blocks.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


def test_tap_in_lane_fails_without_decisions():
    plain, tapped = tapped_pulses(2.2)
    del tapped["steerodd"]
    with pytest.raises(blocks.BlockError, match="no decisions"):
        blocks.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


@pytest.mark.parametrize("level", [VDD / 2, np.nan])
def test_tap_in_lane_fails_on_a_decision_at_mid_rail(level):
    plain, tapped = tapped_pulses(2.2)
    tapped["steereven"] = tapped["steereven"] + level
    with pytest.raises(blocks.BlockError, match="sits at"):
        blocks.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


def test_tap_in_lane_fails_on_a_one_before_the_light():
    plain, tapped = tapped_pulses(2.2, flips=(-4, 1), moves=(1,))
    with pytest.raises(blocks.BlockError, match="before the light"):
        blocks.tap_in_lane(plain, tapped, "long", 150e-12, TEST_TAP, VDD)


def level_records(ctle1, ctle2, summer, ones_mv=200.0, main_mv=150.0):
    return {"main_mv": main_mv, "ones_mv": ones_mv,
            "steering": {"ctle1": ctle1, "ctle2": ctle2, "summer": summer}}


def test_gain_choice_steps_the_load_until_every_stage_is_in_range():
    choice = blocks.GainChoice("long", {"gain": 2, "divide": 0, "load": 3})
    choice.judge(level_records(0.2, 0.33, 0.32))
    assert choice.setting() == (0, 2) and not choice.done
    choice.judge(level_records(0.2, 0.25, 0.29))
    assert choice.setting() == (0, 1) and not choice.done
    choice.judge(level_records(0.2, 0.2, 0.26))
    assert choice.setting() == (0, 1) and choice.done


def test_gain_choice_skips_load_codes_that_would_clearly_fail():
    choice = blocks.GainChoice("short", {"gain": 2, "divide": 3, "load": 3})
    choice.judge(level_records(0.42, 0.65, 0.64, ones_mv=2 * 334.0))
    assert choice.setting() == (3, 0) and not choice.done


def test_gain_choice_keeps_a_load_code_near_the_limit():
    choice = blocks.GainChoice("short", {"gain": 2, "divide": 1, "load": 3})
    choice.judge(level_records(0.2, 0.445, 0.369, ones_mv=2 * 203.7))
    assert choice.setting() == (1, 1)
    choice = blocks.GainChoice("long", {"gain": 2, "divide": 1, "load": 3})
    choice.judge(level_records(0.2, 0.36, 0.39, ones_mv=2 * 146.4))
    assert choice.setting() == (1, 2)


def test_gain_choice_steps_the_divider_for_the_first_stage():
    choice = blocks.GainChoice("long", {"gain": 2, "divide": 0, "load": 2})
    choice.judge(level_records(0.35, 0.1, 0.1))
    assert choice.setting() == (1, 3) and not choice.done
    choice.judge(level_records(0.29, 0.1, 0.1))
    assert choice.setting() == (2, 3) and not choice.done
    choice.judge(level_records(0.29, 0.1, 0.1))
    assert choice.setting() == (3, 3) and not choice.done
    choice.judge(level_records(0.29, 0.1, 0.1))
    assert choice.done and choice.setting() == (3, 3)


def test_gain_choice_skips_divider_codes_that_would_clearly_fail():
    choice = blocks.GainChoice("long", {"gain": 2, "divide": 0, "load": 3})
    choice.judge(level_records(0.52, 0.1, 0.1))
    assert choice.setting() == (2, 3) and not choice.done
    choice = blocks.GainChoice("short", {"gain": 2, "divide": 0, "load": 3})
    choice.judge(level_records(1.2, 0.1, 0.1))
    assert choice.setting() == (3, 3) and not choice.done


def test_gain_choice_keeps_a_divider_code_near_the_limit():
    choice = blocks.GainChoice("long", {"gain": 2, "divide": 0, "load": 3})
    choice.judge(level_records(0.40, 0.1, 0.1))
    assert choice.setting() == (1, 3)
    choice = blocks.GainChoice("short", {"gain": 2, "divide": 2, "load": 1})
    choice.judge(level_records(0.45, 0.1, 0.1))
    assert choice.setting() == (3, 3)


def test_gain_choice_holds_the_one_level_inside_the_reach():
    choice = blocks.GainChoice("short", {"gain": 2, "divide": 1, "load": 3})
    choice.judge(level_records(0.1, 0.1, 0.1, ones_mv=2 * blocks.REACH_MV + 10))
    assert choice.setting() == (1, 2) and not choice.done
    choice.judge(level_records(0.1, 0.1, 0.1, ones_mv=2 * blocks.REACH_MV - 10))
    assert choice.done


def test_gain_choice_keeps_the_summer_gain_for_steering_alone():
    choice = blocks.GainChoice("short", {"gain": 2, "divide": 1, "load": 0})
    choice.judge(level_records(0.1, 0.1, 0.4))
    assert choice.done and choice.mode["gain"] == 2


def test_gain_choice_lowers_the_summer_gain_after_the_lowest_load():
    choice = blocks.GainChoice("short", {"gain": 2, "divide": 1, "load": 0})
    choice.judge(level_records(0.1, 0.1, 0.1, ones_mv=2 * blocks.REACH_MV + 10))
    assert choice.mode["gain"] == 1 and choice.setting() == (1, 0) and not choice.done
    choice.judge(level_records(0.1, 0.1, 0.1, ones_mv=2 * blocks.REACH_MV / 3))
    assert choice.done and choice.mode["gain"] == 1


def test_gain_choice_stops_at_the_lowest_load_and_gain():
    choice = blocks.GainChoice("short", {"gain": 1, "divide": 3, "load": 0})
    choice.judge(level_records(0.5, 0.5, 0.5, ones_mv=2 * blocks.REACH_MV + 10))
    assert choice.done and choice.setting() == (3, 0)
    assert "takes gain 1, divide 3, load 0" in choice.report()
