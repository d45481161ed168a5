"""Gain rule of the lane bench"""

from bench.blocks import gain


def level_records(ctle1, ctle2, summer, ones_mv=200.0, main_mv=150.0):
    return {"main_mv": main_mv, "ones_mv": ones_mv,
            "steering": {"ctle1": ctle1, "ctle2": ctle2, "summer": summer}}


def test_gain_choice_steps_the_load_until_every_stage_is_in_range():
    choice = gain.GainChoice("long", {"gain": 2, "divide": 0, "load": 3})
    choice.judge(level_records(0.2, 0.33, 0.32))
    assert choice.setting() == (0, 2) and not choice.done
    choice.judge(level_records(0.2, 0.25, 0.29))
    assert choice.setting() == (0, 1) and not choice.done
    choice.judge(level_records(0.2, 0.2, 0.26))
    assert choice.setting() == (0, 1) and choice.done


def test_gain_choice_skips_load_codes_that_would_clearly_fail():
    choice = gain.GainChoice("short", {"gain": 2, "divide": 3, "load": 3})
    choice.judge(level_records(0.42, 0.65, 0.64, ones_mv=2 * 334.0))
    assert choice.setting() == (3, 0) and not choice.done


def test_gain_choice_keeps_a_load_code_near_the_limit():
    choice = gain.GainChoice("short", {"gain": 2, "divide": 1, "load": 3})
    choice.judge(level_records(0.2, 0.445, 0.369, ones_mv=2 * 203.7))
    assert choice.setting() == (1, 1)
    choice = gain.GainChoice("long", {"gain": 2, "divide": 1, "load": 3})
    choice.judge(level_records(0.2, 0.36, 0.39, ones_mv=2 * 146.4))
    assert choice.setting() == (1, 2)


def test_gain_choice_steps_the_divider_for_the_first_stage():
    choice = gain.GainChoice("long", {"gain": 2, "divide": 0, "load": 2})
    choice.judge(level_records(0.35, 0.1, 0.1))
    assert choice.setting() == (1, 3) and not choice.done
    choice.judge(level_records(0.29, 0.1, 0.1))
    assert choice.setting() == (2, 3) and not choice.done
    choice.judge(level_records(0.29, 0.1, 0.1))
    assert choice.setting() == (3, 3) and not choice.done
    choice.judge(level_records(0.29, 0.1, 0.1))
    assert choice.done and choice.setting() == (3, 3)


def test_gain_choice_skips_divider_codes_that_would_clearly_fail():
    choice = gain.GainChoice("long", {"gain": 2, "divide": 0, "load": 3})
    choice.judge(level_records(0.52, 0.1, 0.1))
    assert choice.setting() == (2, 3) and not choice.done
    choice = gain.GainChoice("short", {"gain": 2, "divide": 0, "load": 3})
    choice.judge(level_records(1.2, 0.1, 0.1))
    assert choice.setting() == (3, 3) and not choice.done


def test_gain_choice_keeps_a_divider_code_near_the_limit():
    choice = gain.GainChoice("long", {"gain": 2, "divide": 0, "load": 3})
    choice.judge(level_records(0.40, 0.1, 0.1))
    assert choice.setting() == (1, 3)
    choice = gain.GainChoice("short", {"gain": 2, "divide": 2, "load": 1})
    choice.judge(level_records(0.45, 0.1, 0.1))
    assert choice.setting() == (3, 3)


def test_gain_choice_holds_the_one_level_inside_the_reach():
    choice = gain.GainChoice("short", {"gain": 2, "divide": 1, "load": 3})
    choice.judge(level_records(0.1, 0.1, 0.1, ones_mv=2 * gain.REACH_MV + 10))
    assert choice.setting() == (1, 2) and not choice.done
    choice.judge(level_records(0.1, 0.1, 0.1, ones_mv=2 * gain.REACH_MV - 10))
    assert choice.done


def test_gain_choice_keeps_the_summer_gain_for_steering_alone():
    choice = gain.GainChoice("short", {"gain": 2, "divide": 1, "load": 0})
    choice.judge(level_records(0.1, 0.1, 0.4))
    assert choice.done and choice.mode["gain"] == 2


def test_gain_choice_lowers_the_summer_gain_after_the_lowest_load():
    choice = gain.GainChoice("short", {"gain": 2, "divide": 1, "load": 0})
    choice.judge(level_records(0.1, 0.1, 0.1, ones_mv=2 * gain.REACH_MV + 10))
    assert choice.mode["gain"] == 1 and choice.setting() == (1, 0) and not choice.done
    choice.judge(level_records(0.1, 0.1, 0.1, ones_mv=2 * gain.REACH_MV / 3))
    assert choice.done and choice.mode["gain"] == 1


def test_gain_choice_stops_at_the_lowest_load_and_gain():
    choice = gain.GainChoice("short", {"gain": 1, "divide": 3, "load": 0})
    choice.judge(level_records(0.5, 0.5, 0.5, ones_mv=2 * gain.REACH_MV + 10))
    assert choice.done and choice.setting() == (3, 0)
    assert "takes gain 1, divide 3, load 0" in choice.report()

