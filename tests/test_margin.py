"""Margin scan tests"""

import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from model import plot_margin, stateye

ROOT = Path(__file__).resolve().parent.parent
LEVEL = 50.0
SIGMA = 2.0


def one_cursor(level=LEVEL, sigma=SIGMA):
    """Parameters of a lone main cursor at two levels of plus and minus level, noise sigma."""
    return {"cursors_mv": [0.0, 2 * level, 0.0], "main": 1, "tap_mv": 2.0, "tap_start": 0,
            "frontend_noise_mv": sigma, "slicer_noise_mv": 0.0}


def write_params(folder, corner="typical", change=None):
    """Copy the committed parameters of a corner into folder, with change applied to the raw tables."""
    raw = tomllib.loads((ROOT / "model" / "params" / f"{corner}.toml").read_text())
    if change is not None:
        change(raw)
    lines = [f'corner = "{raw["corner"]}"']
    for fibre in ("long", "short"):
        if fibre not in raw:
            continue
        lines += ["", f"[{fibre}]"]
        lines += [f"{key} = {value!r}" for key, value in raw[fibre].items()]
    (Path(folder) / f"{corner}.toml").write_text("\n".join(lines) + "\n")
    return folder


# One cursor with Gaussian noise

def test_one_cursor_ber_is_the_q_function():
    thresholds = np.linspace(-LEVEL, LEVEL, 201)
    ber = stateye.level_ber([2 * LEVEL], 0, SIGMA, thresholds)
    expected = stats.norm.sf((LEVEL - np.abs(thresholds)) / SIGMA)
    print(f"one cursor: ber at the centre {ber[100]:.4e}, Q({LEVEL / SIGMA:g}) {expected[100]:.4e}")
    assert ber == pytest.approx(expected, rel=1e-9)
    assert ber[100] == pytest.approx(stateye.ber_at([2 * LEVEL], 0, SIGMA), rel=1e-9)


def test_one_cursor_opening_from_the_scan():
    result = plot_margin.scan(one_cursor())
    q = stats.norm.isf(1e-12)
    expected = 2 * (LEVEL - q * SIGMA)
    print(f"one cursor: scan {result['scan_mv']:.4f} mV, model {result['model_mv']:.4f} mV,"
          f" 2*(main - {q:.3f} sigma) {expected:.4f} mV")
    assert round(q, 2) == 7.03
    assert result["scan_mv"] == pytest.approx(expected, rel=1e-4)
    assert result["model_mv"] == pytest.approx(expected, rel=1e-9)
    assert result["edges_mv"][0] == pytest.approx(-result["edges_mv"][1], rel=1e-9)
    plot_margin.check(result)


# Several cursors

def test_scan_crosses_the_ber_at_the_model_edges():
    cursors = [3.0, -9.0, 120.0, 30.0, -12.0, 7.0, 4.0]
    opening = stateye.opening_mv(cursors, 2, SIGMA, 1e-12)
    at_edges = stateye.level_ber(cursors, 2, SIGMA, [-opening / 2, opening / 2])
    print(f"edges of a {opening:.4f} mV eye: level ber {at_edges}")
    assert at_edges == pytest.approx([1e-12, 1e-12], rel=1e-6)

    # ber_at averages both levels, so it gives half the rate at an edge
    assert stateye.ber_at(cursors, 2, SIGMA, opening / 2) == pytest.approx(0.5e-12, rel=1e-6)


def test_tap_cancels_the_first_post_cursor():
    section = dict(one_cursor(), cursors_mv=[4.0, 100.0, 41.0, -3.0], tap_start=10)
    result = plot_margin.scan(section)
    print(f"tap {result['tap']}, residual {result['residual_mv']}")
    assert result["tap"] == 10
    assert result["residual_mv"][2] == pytest.approx(1.0)
    plot_margin.check(result)


def test_committed_parameters_agree_with_the_model():
    for corner in plot_margin.CORNERS:
        parameters = plot_margin.load(corner)
        for fibre in plot_margin.FIBRES:
            result = plot_margin.scan(parameters[fibre])
            error = plot_margin.check(result)
            print(f"{corner} {fibre}: scan {result['scan_mv']:.2f} mV, model {result['model_mv']:.2f} mV,"
                  f" {100 * error:.4f}% apart")


# Failures

def test_disagreement_fails():
    result = {"scan_mv": 102.0, "model_mv": 100.0}
    with pytest.raises(ValueError):
        plot_margin.check(result)
    assert plot_margin.check({"scan_mv": 100.5, "model_mv": 100.0}) == pytest.approx(0.005)


def test_closed_eye_fails():
    with pytest.raises(ValueError):
        plot_margin.scan(one_cursor(level=10.0, sigma=2.0))


def test_tap_other_than_the_start_fails():
    with pytest.raises(ValueError):
        plot_margin.scan(dict(one_cursor(), tap_start=3))


@pytest.mark.parametrize("sigma", [0.0, -1.0, np.nan])
def test_level_ber_needs_noise(sigma):
    with pytest.raises(ValueError):
        stateye.level_ber([100.0], 0, sigma, [0.0])


@pytest.mark.parametrize("thresholds", [[], [[0.0, 1.0]], [0.0, np.nan]])
def test_garbled_thresholds_fail(thresholds):
    with pytest.raises(ValueError):
        stateye.level_ber([100.0], 0, SIGMA, thresholds)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_margin.load("typical", tmp_path)


@pytest.mark.parametrize("key", ["frontend_noise_mv", "slicer_noise_mv", "tap_mv", "tap_start", "cursors_mv",
                                 "main"])
def test_missing_parameter_fails(tmp_path, key):
    write_params(tmp_path, change=lambda raw: raw["long"].pop(key))
    print(f"without long.{key}")
    with pytest.raises(ValueError):
        plot_margin.load("typical", tmp_path)


def test_missing_fibre_fails(tmp_path):
    write_params(tmp_path, change=lambda raw: raw.pop("short"))
    with pytest.raises(ValueError):
        plot_margin.load("typical", tmp_path)


def test_wrong_corner_fails(tmp_path):
    write_params(tmp_path, change=lambda raw: raw.update(corner="slow"))
    with pytest.raises(ValueError):
        plot_margin.load("typical", tmp_path)


def test_script_fails_without_parameters(tmp_path):
    target = tmp_path / "margin.png"
    process = subprocess.run([sys.executable, str(ROOT / "model" / "plot_margin.py"), "--params", str(tmp_path),
                              "--out", str(target)], capture_output=True, text=True)
    print(process.stdout, process.stderr)
    assert process.returncode != 0
    assert not target.exists()


def test_script_fails_when_the_model_disagrees(tmp_path, monkeypatch):
    opening = stateye.opening_mv
    monkeypatch.setattr(stateye, "opening_mv", lambda *args: 1.02 * opening(*args))
    target = tmp_path / "margin.png"
    monkeypatch.setattr(sys, "argv", ["plot_margin.py", "--out", str(target)])
    assert plot_margin.main() == 1
    assert not target.exists()


# Plot

def test_plot_is_small_and_names_its_generator(tmp_path, monkeypatch):
    target = tmp_path / "margin.png"
    monkeypatch.setattr(sys, "argv", ["plot_margin.py", "--out", str(target)])
    assert plot_margin.main() == 0
    data = target.read_bytes()
    print(f"{target.name}: {len(data)} bytes")
    assert data.startswith(b"\x89PNG")
    assert len(data) < 150 * 1024
    assert b"Generated by model/plot_margin.py" in data[:1024]
