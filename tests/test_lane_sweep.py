"""Phase sweep and short-lane helpers"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load("lane", "bench/lane.py")
plot_phase = load("plot_phase", "model/plot_phase.py")
plot_eye = load("plot_eye", "model/plot_eye.py")

OFFSETS = [-100, -75, -50, -25, 0, 25, 50, 75, 100]
EYES = [-12.0, 20.0, 61.0, 90.5, 101.2, 99.8, 70.0, 31.0, -4.0]
HEADER = "# Phase sweep written by bench/lane.py: corner slow, fibre long, chosen phase 63.14 ps"
SETTING = lane.spice.Setting("header", "netlist", 1.14)
COLUMNS = "offset_ps,phase_ps,instant_ps,errors,bits,eye_mv,eye_even_mv,eye_odd_mv,model_eye_mv"


def sweep_text(rows=None):
    rows = rows or [f"{offset},{63.14 + offset},{200 + offset},{0 if abs(offset) < 75 else 3},128,{eye},"
                    f"{eye},{eye + 1},{eye * 1.4}" for offset, eye in zip(OFFSETS, EYES)]
    return "\n".join([HEADER, COLUMNS] + rows) + "\n"


def test_eye_peak_known_answer():
    assert lane.eye_peak(OFFSETS, EYES) == (0.0, 101.2)


def test_eye_peak_in_both_orders():
    assert lane.eye_peak(OFFSETS[::-1], EYES[::-1]) == (0.0, 101.2)
    shifted = EYES[1:] + EYES[:1]
    assert lane.eye_peak(OFFSETS, shifted) == (-25.0, 101.2)
    assert lane.eye_peak(OFFSETS[::-1], shifted[::-1]) == (-25.0, 101.2)


def test_eye_peak_on_closed_eyes():
    assert lane.eye_peak([-25, 0, 25], [-30.0, -5.0, -12.0]) == (0.0, -5.0)


def test_eye_peak_rejects_missing_or_garbled_input():
    with pytest.raises(ValueError):
        lane.eye_peak([], [])
    with pytest.raises(ValueError):
        lane.eye_peak([0, 25], [1.0])
    with pytest.raises(ValueError):
        lane.eye_peak([0, 25], [1.0, np.nan])
    with pytest.raises(ValueError):
        lane.eye_peak([0, 0], [1.0, 2.0])


def test_sweep_phase_moves_early_clocks_a_ui_later():
    assert lane.sweep_phase(63.14, 100) == pytest.approx(163.14)
    assert lane.sweep_phase(63.14, 0) == pytest.approx(63.14)
    assert lane.sweep_phase(63.14, -25) == pytest.approx(38.14 + 625)
    assert lane.sweep_phase(269.14, -100) == pytest.approx(169.14)


def test_summer_swing_known_answer():
    t = np.arange(6.0)
    data = {"even": np.array([9.0, -9.0, 0.2, -0.1, 0.3, 0.0]), "odd": np.array([0.0, 0.0, -0.4, 0.5, 0.1, 0.2])}
    assert lane.summer_swing(t, data, 2.0) == {"even": (-0.1, 0.3), "odd": (-0.4, 0.5)}


def test_read_sweep_known_answer(tmp_path):
    path = tmp_path / "phase_sweep.csv"
    path.write_text(sweep_text())
    header, columns = plot_phase.read_sweep(path)
    assert header == {"corner": "slow", "fibre": "long", "chosen_ps": 63.14}
    assert list(columns["offset_ps"]) == OFFSETS
    assert list(columns["eye_mv"]) == EYES
    assert list(columns["errors"]) == [3, 3, 0, 0, 0, 0, 0, 3, 3]


def test_read_sweep_rejects_missing_or_garbled_input(tmp_path):
    path = tmp_path / "phase_sweep.csv"
    with pytest.raises(OSError):
        plot_phase.read_sweep(path)
    cases = [
        sweep_text().replace(HEADER, "# some other table"),
        sweep_text().replace(",model_eye_mv", ""),
        sweep_text().replace("101.2,", "lots,", 1),
        sweep_text().replace("-25,", "-25,,", 1),
        sweep_text().replace("101.2,", "nan,", 1),
        "\n".join(sweep_text().splitlines()[:3]) + "\n",
        "\n".join([HEADER, COLUMNS] + sweep_text().splitlines()[2:][::-1]) + "\n",
    ]
    for text in cases:
        path.write_text(text)
        with pytest.raises(ValueError):
            plot_phase.read_sweep(path)


def test_plot_phase_fails_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["plot_phase.py", str(tmp_path / "none.csv"), str(tmp_path / "out.png")])
    with pytest.raises(SystemExit):
        plot_phase.main()
    assert not (tmp_path / "out.png").exists()


def test_plot_eye_fails_on_a_run_without_its_fibre(tmp_path, monkeypatch):
    source = tmp_path / "lane.npz"
    np.savez_compressed(source, t=np.arange(4.0), ui=1.0, even=np.zeros(4), odd=np.zeros(4), times=np.ones(1),
                        halves=np.zeros(1), usable=np.ones(1, bool), corner="slow")
    monkeypatch.setattr(sys, "argv", ["plot_eye.py", str(source), str(tmp_path / "out.png")])
    with pytest.raises(SystemExit):
        plot_eye.main()
    assert not (tmp_path / "out.png").exists()


def fake_sweep(monkeypatch, fail_at=None):
    """Patch the lane's runs with an eye that falls 1 mV a picosecond from a bench phase of 88 ps."""
    monkeypatch.setattr(lane, "operating_point", lambda *args: {"tia_out": 0.76, "rep_out": 0.75})

    def prbs_run(setting, corner, folder, codes, settle, check, sample_delay):
        if fail_at is not None and codes["clock_phase_ps"] == pytest.approx(fail_at):
            raise lane.spice.SpiceError("ngspice exited with 1")
        eye = (100.0 - abs(codes["clock_phase_ps"] - 88.0)) * 1e-3
        return {"errors": 0 if eye > 0 else 5, "compared": check, "eyes": {"even": eye, "odd": eye + 1e-3},
                "phase": codes["clock_phase_ps"]}

    monkeypatch.setattr(lane, "prbs_run", prbs_run)
    monkeypatch.setattr(lane, "compare_model", lambda run, *args: (run["phase"] * 1e-12, None, {"even": 80.0}))
    codes = dict(rdac=80, ctle=5, gain=2, divide=0, load=3, tap=10, thr_d0=0, thr_e0=0, thr_d1=0, thr_e1=0, dlev=50, fibre="long",
                 pp_ua=200.0, clock_phase_ps=63.0)
    figures = {"slicer_blocks": {"sample_delay_ps": 148.0}, "long": {"t": None, "pulse_mv": None, "tap_mv": 1.0}}
    return codes, figures


def test_phase_sweep_writes_a_table_that_the_plot_reads(tmp_path, monkeypatch, capsys):
    codes, figures = fake_sweep(monkeypatch)
    assert lane.phase_sweep(SETTING, "slow", tmp_path, codes, 40, 128, figures) == 0
    output = capsys.readouterr().out
    assert "phase_peak_offset_ps = 25.0" in output
    assert "phase_peak_within = 1" in output
    assert "phase_m100_eye_mv = " in output and "phase_p100_errors = " in output
    header, columns = plot_phase.read_sweep(tmp_path / "phase_sweep.csv")
    assert header == {"corner": "slow", "fibre": "long", "chosen_ps": 63.0}
    assert list(columns["offset_ps"]) == OFFSETS
    assert columns["phase_ps"][3] == pytest.approx(663.0)
    assert columns["eye_mv"][5] == pytest.approx(100.0)


def test_phase_sweep_fails_when_a_phase_cannot_run(tmp_path, monkeypatch):
    codes, figures = fake_sweep(monkeypatch, fail_at=113.0)
    (tmp_path / "phase_sweep.csv").write_text("an older table\n")
    with pytest.raises(SystemExit, match=r"phase \+50 ps"):
        lane.phase_sweep(SETTING, "slow", tmp_path, codes, 40, 128, figures)
    assert not (tmp_path / "phase_sweep.csv").exists()
