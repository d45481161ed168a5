"""Superposition figure tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bench import spice
from bench.blocks import superposition
from bench.blocks.slice import UI, BlockError, mean_code, mode_codes, slice_instance
from model import eye_model

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("lane", ROOT / "bench" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

PEAK = 2.0e-9
STEP = 5e-12
SIZE_MV = 400.0


def linear_pulse(height_mv, stop=PEAK + (eye_model.POST + 2) * UI):
    """Pulse of narrow bumps on the cursor instants around PEAK, in mV."""
    t = np.arange(-UI, stop, STEP)
    shape = sum(weight * np.exp(-0.5 * ((t - PEAK - offset * UI) / (0.25 * UI)) ** 2)
                for offset, weight in ((-1, 0.05), (0, 1.0), (1, 0.25), (2, -0.1)))
    return t, height_mv * shape


def compressed(record, size_mv=SIZE_MV):
    t, pulse = record
    return t, size_mv * np.tanh(pulse / size_mv)


def pulses(transfer, sign=1.0, height_mv=SIZE_MV):
    return {(case, height): transfer(linear_pulse(sign * (-1 if case == "falling" else 1) * height_mv * scale))
            for case in superposition.CASES
            for height, scale in (("full", 1.0), ("quarter", superposition.QUARTER))}


def test_linear_slice_gives_no_gap():
    print("superposition: linear pulses")
    figures = superposition.figures_of(pulses(lambda record: record))
    assert figures["superposition_pct"] == pytest.approx(0.0, abs=1e-9)
    for case in superposition.CASES:
        assert figures[case]["instant_ps"] == pytest.approx(PEAK * 1e12, abs=STEP * 1e12)


def test_tanh_compression_gives_the_gap_at_the_main_cursor():
    print("superposition: tanh compression, main cursor at the tanh scale")
    figures = superposition.figures_of(pulses(compressed))

    # The linear main cursor equals the tanh scale, so the gap is
    # (4 tanh(1/4) - tanh(1)) / tanh(1) = (0.979674 - 0.761594) / 0.761594
    expected = 28.635
    for case in superposition.CASES:
        assert figures[case]["gap_pct"] == pytest.approx(expected, abs=0.01)
        assert figures[case]["gap_cursor"] == 0
        assert abs(figures[case]["main_mv"]) == pytest.approx(SIZE_MV * np.tanh(1.0), rel=1e-4)
    assert figures["superposition_pct"] == pytest.approx(expected, abs=0.01)


def test_falling_case_takes_the_trough():
    figures = superposition.figures_of(pulses(compressed))
    assert figures["falling"]["main_mv"] < 0 < figures["rising"]["main_mv"]
    assert figures["falling"]["post_mv"] == pytest.approx(-figures["rising"]["post_mv"])
    assert figures["falling"]["post_pct"] == pytest.approx(-figures["rising"]["post_pct"])


def test_post_cursor_and_residuals():
    figures = superposition.figures_of(pulses(lambda record: record))
    t, pulse = linear_pulse(SIZE_MV)
    post = np.interp(PEAK + UI, t, pulse)
    assert figures["rising"]["post_mv"] == pytest.approx(post, rel=1e-3)
    assert figures["rising"]["post_pct"] == pytest.approx(100 * post / SIZE_MV, rel=1e-3)

    correction = 0.8 * post
    residuals = superposition.residuals_pct(figures, correction)
    assert residuals["one_pct"] == pytest.approx(100 * (post - correction) / SIZE_MV, rel=1e-3)
    assert residuals["zero_pct"] == pytest.approx(100 * (post - correction) / SIZE_MV, rel=1e-3)


def test_record_that_misses_the_last_cursor_raises():
    print("superposition: record cut before the last post-cursor")
    short = linear_pulse(SIZE_MV, stop=PEAK + (eye_model.POST - 0.5) * UI)
    records = pulses(lambda record: record)
    records[("rising", "quarter")] = (short[0], short[1] * superposition.QUARTER)
    with pytest.raises(BlockError):
        superposition.figures_of(records)
    records = pulses(lambda record: record)
    records[("falling", "full")] = (short[0], -short[1])
    with pytest.raises(BlockError):
        superposition.figures_of(records)


def test_non_finite_value_raises():
    records = pulses(lambda record: record)
    t, pulse = records[("rising", "full")]
    pulse = pulse.copy()
    pulse[10] = np.nan
    records[("rising", "full")] = (t, pulse)
    with pytest.raises(BlockError):
        superposition.figures_of(records)


def test_wrong_polarity_raises():
    with pytest.raises(BlockError):
        superposition.figures_of(pulses(lambda record: record, sign=-1.0))


def parked_deck():
    return spice.bench_deck(superposition.DECK, spice.Setting("header.sp", "cells.sp", 1.14), "* run file\n")


def test_deck_parks_the_clocks_and_holds_the_decisions():
    mode = lane.MODES["long"]
    deck = parked_deck()
    run = superposition.run_text("long", mode, tap=22, feedback=("x2", "x15"))
    assert "Vck0 ck0 0 0" in deck and "Vck180 ck180 0 0" in deck
    assert "pulse(" not in deck and "pulse(" not in run
    assert ".ic v(xslice.d0)={vdd} v(xslice.xdfe.d0b)=0 v(xslice.d1)=0 v(xslice.xdfe.d1b)={vdd}" in deck
    assert "set feedback = ( x2 x15 )" in run
    assert "save @n.xslice.xafe.xtia.{$device}.nsg13_lv_pmos[ids]" in deck
    assert "@n.xslice.xdfe.xsumo.xm2.nsg13_lv_nmos[ids]" in deck


def test_deck_carries_the_tap_code():
    mode = lane.MODES["long"]
    plain = superposition.run_text("long", mode, tap=0)
    tapped = superposition.run_text("long", mode, tap=22)
    codes = mode_codes(mode, mean_code(mode["pp_ua"]), 22)
    assert slice_instance(codes) in tapped
    assert slice_instance(codes) not in plain


def test_falling_quarter_deck_scales_the_bits():
    mode = lane.MODES["short"]
    run = superposition.run_text("short", mode, 1.0, -0.25)
    points = [value for value in run.split("Vbits bitsrc 0 pwl(")[1].split(")")[0].split() if value != "+"]
    levels = [float(value) for value in points[1::2]]
    assert min(levels) == pytest.approx(0.75)
    assert max(levels) == pytest.approx(1.0)
    assert levels[0] == levels[-1] == pytest.approx(1.0)


SCHEMATIC_TIA = """.subckt tia in out vb isink vdd vss
XM1 drain vb in vss sg13_lv_nmos w=32u l=0.13u
XM2 in drain vdd vdd sg13_lv_pmos w=8u l=0.13u
XMS in isink vss vss sg13_lv_nmos w=1.3u l=0.5u
.ends tia
.subckt other in out vdd vss
XP in out vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends other
"""


def test_feedback_devices_in_either_orientation():
    finger = "sg13_lv_pmos w=2u l=0.13u"
    extracted = SCHEMATIC_TIA.replace("XM2 in drain vdd vdd sg13_lv_pmos w=8u l=0.13u",
                                      f"X2 vdd drain in vdd {finger}\nX15 in drain vdd vdd {finger}")
    assert superposition.feedback_devices(SCHEMATIC_TIA) == ["xm2"]
    assert superposition.feedback_devices(extracted) == ["x2", "x15"]


def test_feedback_devices_missing_raises():
    with pytest.raises(BlockError):
        superposition.feedback_devices(SCHEMATIC_TIA.replace("sg13_lv_pmos w=8u", "sg13_lv_nmos w=8u"))


def pair_record(first, second):
    return {"ctle10_1": np.array(first), "ctle10_2": np.array(second)}


def test_steering_is_the_largest_share_steered():
    record = pair_record([100e-6, 130e-6, 40e-6], [100e-6, 70e-6, 160e-6])
    assert superposition.steering(record, "ctle1") == pytest.approx(0.6)


def test_steering_in_both_orders():
    forward = pair_record([130e-6, 100e-6], [70e-6, 100e-6])
    backward = pair_record([70e-6, 100e-6], [130e-6, 100e-6])
    assert superposition.steering(forward, "ctle1") == pytest.approx(0.3)
    assert superposition.steering(backward, "ctle1") == pytest.approx(0.3)


def test_steering_without_current_raises():
    with pytest.raises(BlockError):
        superposition.steering(pair_record([0.0, 0.0], [0.0, 0.0]), "ctle1")


def test_stage_records_missing_vector_raises():
    t = np.linspace(0, 12e-9, 100)
    data = {"time": t, **{stage: np.zeros(t.size) for stage in superposition.STAGES}}
    with pytest.raises(BlockError):
        superposition.stage_records(data, "long", 0)


def test_rising_post_cursor_falls_on_a_current_zero():
    figures = {"rising": {"post_mv": 30.0, "main_mv": 100.0}, "falling": {"post_mv": -10.0, "main_mv": -125.0}}
    residuals = superposition.residuals_pct(figures, 10.0)
    assert residuals["zero_pct"] == pytest.approx(20.0)
    assert residuals["one_pct"] == pytest.approx(0.0)


def test_level_bits_hold_a_lone_one_then_a_run_of_ones():
    bits = superposition.level_bits()
    start = superposition.PARKED_BIT
    assert bits[start] == 1 and bits[:start].sum() == 0
    assert bits[start + 1:start + 1 + superposition.LEVEL_GAP].sum() == 0
    assert bits[-superposition.LEVEL_RUN:].sum() == superposition.LEVEL_RUN
