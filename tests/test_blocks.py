"""Slice deck parts and block-run scheduling"""

import numpy as np
import pytest

from bench.blocks import runs, slice, slicer_noise

UI = slice.UI
VDD = 1.2
SETTING = "setting"


def test_periodic_baseline_removes_ripple_only():
    t = np.arange(0, 40 * UI, 1e-12)
    ripple = 0.005 * np.sin(2 * np.pi * t / (2 * UI)) + 0.002 * np.sin(2 * np.pi * t / UI + 0.3)
    step = np.where(t > 10 * UI, 0.1 * (1 - np.exp(-(t - 10 * UI) / UI)), 0.0)
    result = slice.periodic_baseline(t, ripple + step - 0.05, 6 * UI, 2 * UI)
    assert result == pytest.approx(step, abs=2e-6)


def test_periodic_baseline_rejects_a_window_outside_the_record():
    t = np.linspace(0, 10 * UI, 1001)
    with pytest.raises(ValueError):
        slice.periodic_baseline(t, np.zeros_like(t), 9 * UI, 2 * UI)
    with pytest.raises(ValueError):
        slice.periodic_baseline(t, np.zeros_like(t), 2 * UI, 0.0)
    with pytest.raises(ValueError):
        slice.periodic_baseline(t, np.full_like(t, np.nan), 2 * UI, 2 * UI)


def test_missing_slicer_noise_figure_fails(monkeypatch):
    monkeypatch.setattr(slicer_noise, "measure", lambda *args: {"offset_mv": 0.5})
    with pytest.raises(slice.BlockError):
        runs.slicer_noise_figures(SETTING, "folder")
    monkeypatch.setattr(slicer_noise, "measure", lambda *args: {"noise_mv": float("nan"), "offset_mv": 0.5})
    with pytest.raises(slice.BlockError):
        runs.slicer_noise_figures(SETTING, "folder")


def test_codes_near_the_mean_and_the_floor():
    assert slice.mean_code(200.0) == 79
    assert slice.mean_code(400.0) == 146
    assert slice.floor_code(200.0) == 39
    assert slice.floor_code(400.0) == 66


def test_run_all_returns_every_result_by_name():
    results = runs.run_all([("a", lambda: 1), ("b", lambda: 2), ("c", lambda: 3)])
    assert results == {"a": 1, "b": 2, "c": 3}


def test_run_all_runs_what_follow_adds():
    added = []

    def follow(name, results):
        if "a" in results and "b" in results and not added:
            added.append("c")
            return [("c", lambda: results["a"] + results["b"])]
        return []
    results = runs.run_all([("a", lambda: 1), ("b", lambda: 2)], follow)
    assert results == {"a": 1, "b": 2, "c": 3}


def test_run_all_raises_the_first_failure():
    def fail():
        raise slice.BlockError("no figure")
    with pytest.raises(slice.BlockError):
        runs.run_all([("a", lambda: 1), ("b", fail)])

