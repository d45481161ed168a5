# Noise integration tests
import numpy as np
import pytest

from model import stateye

DENSITY = 20e-9
POLE = 1e9


def one_pole(f):
    return DENSITY / np.sqrt(1.0 + (f / POLE) ** 2)


def one_pole_rms(f_stop):
    return DENSITY * np.sqrt(POLE * np.arctan(f_stop / POLE))


# Known answers

@pytest.mark.parametrize("f_stop", [POLE / 20, 0.8 * POLE, 30 * POLE, 97.3 * POLE])
def test_one_pole(f_stop):
    f = np.linspace(0.0, 100 * POLE, 200001)
    rms = stateye.noise_rms(f, one_pole(f), f_stop)
    expected = one_pole_rms(f_stop)
    print(f"one pole to {f_stop / 1e9:g} GHz: {rms * 1e6:.6f} uV, expected {expected * 1e6:.6f} uV")
    assert rms == pytest.approx(expected, rel=1e-5)


def test_one_pole_limits():
    f = np.linspace(0.0, 100 * POLE, 200001)

    # Expect white noise well below the pole
    f_stop = POLE / 100
    assert stateye.noise_rms(f, one_pole(f), f_stop) == pytest.approx(DENSITY * np.sqrt(f_stop), rel=1e-4)

    # Expect the noise bandwidth of pi/2 times the pole well above it
    rms = stateye.noise_rms(f, one_pole(f), 100 * POLE)
    assert rms == pytest.approx(DENSITY * np.sqrt(np.pi / 2 * POLE), rel=0.01)


def test_white_noise_from_a_nonzero_start():
    f = np.logspace(3, 10, 71)
    f_stop = 1.6e9
    rms = stateye.noise_rms(f, np.full(f.size, DENSITY), f_stop)
    print(f"white from 1 kHz to 1.6 GHz: {rms * 1e6:.6f} uV")
    assert rms == pytest.approx(DENSITY * np.sqrt(f_stop - 1e3), rel=1e-12)


def test_cut_between_points():
    f = np.array([0.0, 1e9, 2e9])
    density = np.array([0.0, 2.0, 2.0])
    # power ramps 0 to 4 over the first GHz, then holds at 4
    assert stateye.noise_rms(f, density, 0.5e9) == pytest.approx(np.sqrt(0.5 * 2.0 * 0.5e9), rel=1e-12)
    assert stateye.noise_rms(f, density, 1.5e9) == pytest.approx(np.sqrt(2e9 + 4 * 0.5e9), rel=1e-12)


# Garbled input

@pytest.mark.parametrize("f, density, f_stop", [
    ([0.0, 1e9, 1e9, 2e9], [1.0, 1.0, 1.0, 1.0], 1.5e9),
    ([2e9, 1e9, 0.0], [1.0, 1.0, 1.0], 0.5e9),
    ([1e9], [1.0], 1e9),
    ([], [], 1e9),
    ([0.0, 1e9, 2e9], [1.0, 1.0], 1e9),
    ([0.0, 1e9, 2e9], [1.0, -1.0, 1.0], 1e9),
    ([0.0, 1e9, 2e9], [1.0, np.nan, 1.0], 1e9),
    ([0.0, np.nan, 2e9], [1.0, 1.0, 1.0], 1e9),
    ([0.0, 1e9, 2e9], [1.0, 1.0, np.inf], 1e9),
    ([0.0, 1e9, 2e9], [1.0, 1j, 1.0], 1e9),
    ([0.0, 1e9, 2e9], [1.0, 1.0, 1.0], 2.5e9),
    ([0.0, 1e9, 2e9], [1.0, 1.0, 1.0], 0.0),
    ([1e3, 1e9, 2e9], [1.0, 1.0, 1.0], 1e2),
    ([0.0, 1e9, 2e9], [1.0, 1.0, 1.0], np.nan),
])
def test_garbled_noise_fails(f, density, f_stop):
    with pytest.raises(ValueError):
        stateye.noise_rms(f, density, f_stop)
