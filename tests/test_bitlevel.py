"""Bit-level model"""

import numpy as np
import pytest

from model.bitlevel import BitLevel, check_section, load
from model.prbs import prbs7

QUIET = {
    "pp_ua": 200.0, "ctle": 9, "gain": 2, "tap_start": 0, "dlev_start": 40,
    "cursors_mv": [100.0], "main": 0,
    "gain_mv_per_ua": 1.0, "zero_ua": 0.0, "lsb_ua": 2.5, "tap_mv": 1.0, "thr_mv": 2.0,
    "frontend_noise_mv": 0.0, "slicer_noise_mv": 0.0, "slicer_offset_mv": 0.0, "phase_ps": 0.0,
}


def params(**changes):
    section = dict(QUIET, **changes)
    return {"corner": "typical", "long": section, "short": dict(section)}


def test_one_cursor_gives_sent_bits():
    model = BitLevel(params(), "long")
    data, error, inputs = model.decide(254, rdac=0, tap=0, zero=False, thresholds=(0, 0, 0, 0))
    sent = np.tile(prbs7(127), 2)
    assert np.array_equal(data, sent)
    assert np.array_equal(error, sent)
    assert np.array_equal(inputs, 100.0 * sent)


def test_tap_cancels_post_cursor_of_its_size():
    # a post-cursor of 20 mV against a tap of 10 codes at 1 mV a side, threshold at 60 mV
    model = BitLevel(params(cursors_mv=[100.0, 20.0]), "long")
    model.decide(2, 0, 10, False, (30, 30, 30, 30))
    data, _, inputs = model.decide(254, 0, 10, False, (30, 30, 30, 30))
    assert np.array_equal(np.unique(inputs), [10.0, 110.0])
    assert np.array_equal(data, np.tile(prbs7(127), 3)[2:256])

    untapped = BitLevel(params(cursors_mv=[100.0, 20.0]), "long")
    _, _, inputs = untapped.decide(254, 0, 0, False, (0, 0, 0, 0))
    assert np.array_equal(np.unique(inputs), [0.0, 20.0, 100.0, 120.0])


def test_rdac_step_moves_input_by_gain_times_lsb():
    low = BitLevel(params(gain_mv_per_ua=0.8, lsb_ua=2.33), "long")
    high = BitLevel(params(gain_mv_per_ua=0.8, lsb_ua=2.33), "long")
    _, _, before = low.decide(64, 50, 0, False, (0, 0, 0, 0))
    _, _, after = high.decide(64, 51, 0, False, (0, 0, 0, 0))
    assert np.allclose(before - after, 0.8 * 2.33)


def test_lsb_override_and_offset():
    model = BitLevel(params(zero_ua=100.0), "long", offset_ua=10.0, lsb_ua=2.0)
    _, _, inputs = model.decide(8, 55, 0, False, (0, 0, 0, 0))
    assert np.allclose(inputs - 100.0 * prbs7(8), 100.0 + 10.0 - 110.0)


def test_zero_keeps_slicer_offset_and_threshold():
    model = BitLevel(params(), "long", slicer_offsets_mv={"d0": 5.0, "e1": -5.0})
    data, error, inputs = model.decide(16, 0, 20, True, (-3, 0, 0, 2))
    assert not inputs.any()
    assert data[0::2].all() and not data[1::2].any()
    assert not error[0::2].any() and error[1::2].all()


def test_light_off_removes_cursors_and_floor():
    model = BitLevel(params(zero_ua=66.7), "long", light_off=True)
    _, _, inputs = model.decide(16, 0, 0, False, (0, 0, 0, 0))
    assert np.allclose(inputs, 66.7 - 200.0 / 3)


def test_noise_is_seeded():
    first = BitLevel(params(frontend_noise_mv=2.0, slicer_noise_mv=1.0), "long", seed=7)
    second = BitLevel(params(frontend_noise_mv=2.0, slicer_noise_mv=1.0), "long", seed=7)
    assert first.word(0, 0, False, (40, 40, 40, 40)) == second.word(0, 0, False, (40, 40, 40, 40))
    _, _, a = first.decide(4000, 0, 0, False, (0, 0, 0, 0))
    assert 1.8 < np.std(a - 100.0 * np.tile(prbs7(127), 40)[8:4008]) < 2.2


def test_missing_parameter_fails(tmp_path):
    section = dict(QUIET)
    del section["lsb_ua"]
    with pytest.raises(ValueError, match="lsb_ua"):
        check_section(section, "[long]")
    text = 'corner = "slow"\n[long]\npp_ua = 200.0\n[short]\npp_ua = 400.0\n'
    (tmp_path / "slow.toml").write_text(text)
    with pytest.raises(ValueError):
        load(tmp_path / "slow.toml")
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "typical.toml")


def test_codes_out_of_range_fail():
    model = BitLevel(params(), "long")
    with pytest.raises(ValueError):
        model.decide(8, 256, 0, False, (0, 0, 0, 0))
    with pytest.raises(ValueError):
        model.decide(8, 0, 64, False, (0, 0, 0, 0))
    with pytest.raises(ValueError):
        model.decide(8, 0, 0, False, (128, 0, 0, 0))
