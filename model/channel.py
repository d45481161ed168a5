#!/usr/bin/env python3
# Optical channel model
import functools
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

FIBRES = ("short", "long")

UI = 625e-12
F_NYQUIST = 800e6
F_VCSEL = 2.5e9
LOSS_DB = {"short": 3.0, "long": 14.0}

# Delay the Gaussian by 2 ns on both fibres. The absolute delay only sets when
# the bits arrive, not the eye.
FIBRE_DELAY = 2e-9

# Leave 3.5 sigma of delay inside the fit so that its impulse response is
# causal. The rest of FIBRE_DELAY goes into the T line.
RESIDUAL_SIGMAS = 3.5

# Starting real and complex poles, taken per fibre for the smallest error
# among fits that converge. Most real starting poles end up as pairs.
FIT_POLES = {"short": (4, 4), "long": (0, 5)}
FIT_BAND = 6.4e9
FIT_POINTS = 641
FIT_TOLERANCE = 1e-3

STATE_CAPACITANCE = 1e-12
LINE_IMPEDANCE = 50.0


def check_fibre(fibre):
    if fibre not in LOSS_DB:
        raise ValueError(f"fibre must be one of {FIBRES}, not {fibre!r}")


def vcsel(f):
    return 1.0 / (1.0 + 1j * np.asarray(f, dtype=float) / F_VCSEL)


def vcsel_loss_db(f):
    return 10.0 * np.log10(1.0 + (np.asarray(f, dtype=float) / F_VCSEL) ** 2)


def sigma(fibre):
    """Return the Gaussian rms impulse width (s) that completes the 800 MHz loss."""
    check_fibre(fibre)
    fibre_loss_db = LOSS_DB[fibre] - vcsel_loss_db(F_NYQUIST)

    # Invert loss_db = (10 / ln 10) * (2 pi f sigma)^2 at f = 800 MHz
    exponent = fibre_loss_db * np.log(10.0) / 10.0
    return float(np.sqrt(exponent) / (2.0 * np.pi * F_NYQUIST))


def response(f, fibre):
    """Return the target channel response H(f), DC gain 1, with the full delay."""
    f = np.asarray(f, dtype=float)
    width = sigma(fibre)
    gaussian = np.exp(-((2.0 * np.pi * f * width) ** 2) / 2.0)
    return vcsel(f) * gaussian * np.exp(-2j * np.pi * f * FIBRE_DELAY)


@dataclass(frozen=True)
class Fit:
    """Pole-residue fit of one fibre plus its bulk delay.

    poles holds each real pole and the upper member of each conjugate pair.
    """
    fibre: str
    poles: np.ndarray
    residues: np.ndarray
    constant: float
    delay: float

    def rational(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        total = np.full(s.shape, self.constant, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            total += residue / (s - pole)
            if pole.imag != 0.0:
                total += np.conj(residue) / (s - np.conj(pole))
        return total


@functools.lru_cache(maxsize=None)
def fit(fibre):
    """Vector-fit the response with its bulk delay taken out and return a Fit."""
    check_fibre(fibre)
    delay = FIBRE_DELAY - RESIDUAL_SIGMAS * sigma(fibre)
    f = np.linspace(0.0, FIT_BAND, FIT_POINTS)
    target = response(f, fibre) * np.exp(2j * np.pi * f * delay)

    # Hold the transfer function as S11 of a one-port
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=target[:, None, None])
    fitter = VectorFitting(network)
    real_poles, complex_poles = FIT_POLES[fibre]
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        fitter.vector_fit(n_poles_real=real_poles, n_poles_cmplx=complex_poles, fit_constant=False)

    # The one-port only carries a transfer function, so skrf's passivity warning is moot
    for warning in caught:
        if "passive" not in str(warning.message):
            raise RuntimeError(f"vector fit of the {fibre} fibre: {warning.message}")

    poles = np.array(fitter.poles, dtype=complex)
    if np.any(poles.real >= 0.0):
        raise RuntimeError(f"vector fit of the {fibre} fibre has an unstable pole")

    # Scale to a DC gain of exactly 1
    draft = Fit(fibre, poles, np.array(fitter.residues[0], dtype=complex), 0.0, delay)
    scale = 1.0 / draft.rational([0.0])[0].real
    result = Fit(fibre, poles, draft.residues * scale, 0.0, delay)
    result.poles.setflags(write=False)
    result.residues.setflags(write=False)

    error = np.max(np.abs(result.rational(f) - target))
    if error > FIT_TOLERANCE:
        raise RuntimeError(f"vector fit of the {fibre} fibre misses the target by {error:.2e}")
    return result


def fitted_response(f, fibre):
    """Return the fitted response H(f) including the bulk delay."""
    model = fit(fibre)
    f = np.asarray(f, dtype=float)
    return model.rational(f) * np.exp(-2j * np.pi * f * model.delay)


def pulse_response(fibre, ui=UI, dt=None, rise=0.0, span=64, target=False):
    """Return (t, p) for a unit pulse of one UI starting at t = 0, from an FFT.

    rise gives the pulse linear 0-100% edges centred on 0 and ui, as a PWL
    source has. span is the record length in UI. target=True uses the target
    response instead of the fit.
    """
    if dt is None:
        dt = ui / 64
    count = int(2 ** np.ceil(np.log2(span * ui / dt)))
    f = np.fft.rfftfreq(count, dt)

    pulse = ui * np.sinc(f * ui) * np.exp(-1j * np.pi * f * ui) * np.sinc(f * rise)
    channel = response(f, fibre) if target else fitted_response(f, fibre)
    p = np.fft.irfft(channel * pulse, count) / dt
    return np.arange(count) * dt, p


def cursors(t, p, ui=UI, pre=1, post=1):
    """Return (t_main, values) sampled at the peak and at whole UIs either side of it."""
    t, p = measure.trace(t, p)
    t_main = t[np.argmax(p)]
    offsets = np.arange(-pre, post + 1) * ui
    return t_main, measure.sample(t, p, t_main + offsets)


def format_value(value):
    return f"{value:.10g}"


def ladder_text(fibre):
    """Return the SPICE subcircuit of the fit, one RC section per real pole or pair."""
    model = fit(fibre)
    capacitance = STATE_CAPACITANCE
    name = f"channel_{fibre}"
    lines = [
        f"* {fibre.capitalize()}-fibre channel, {LOSS_DB[fibre]:g} dB at 800 MHz",
        "* Generated by model/channel.py. Do not edit by hand, rerun",
        "* python3 model/channel.py instead.",
        f"* VCSEL pole {F_VCSEL / 1e9:g} GHz, Gaussian sigma {sigma(fibre) * 1e12:.2f} ps,"
        f" total delay {FIBRE_DELAY * 1e9:g} ns",
        "",
        f".subckt {name} in out",
    ]

    outputs = []
    for index, (pole, residue) in enumerate(zip(model.poles, model.residues), start=1):
        rate = abs(pole)
        resistance = 1.0 / (capacitance * -pole.real)
        lines.append("")
        if pole.imag == 0.0:
            node = f"s{index}"
            lines += [
                f"* real pole {pole.real / (2 * np.pi) / 1e9:.4f} GHz",
                f"Gin{index} 0 {node} in 0 {format_value(capacitance * rate)}",
                f"R{index} {node} 0 {format_value(resistance)}",
                f"C{index} {node} 0 {format_value(capacitance)}",
            ]
            outputs.append((node, residue.real / rate))
        else:
            # State pair x1 + j x2 obeys z' = p z + |p| u, so y = 2 Re(r z) / |p|
            first, second = f"s{index}a", f"s{index}b"
            coupling = capacitance * pole.imag
            lines += [
                f"* pole pair {pole.real / (2 * np.pi) / 1e9:.4f}"
                f" +- j{pole.imag / (2 * np.pi) / 1e9:.4f} GHz",
                f"Gin{index} 0 {first} in 0 {format_value(capacitance * rate)}",
                f"R{index}a {first} 0 {format_value(resistance)}",
                f"C{index}a {first} 0 {format_value(capacitance)}",
                f"Gx{index}a {first} 0 {second} 0 {format_value(coupling)}",
                f"R{index}b {second} 0 {format_value(resistance)}",
                f"C{index}b {second} 0 {format_value(capacitance)}",
                f"Gx{index}b 0 {second} {first} 0 {format_value(coupling)}",
            ]
            outputs.append((first, 2.0 * residue.real / rate))
            outputs.append((second, -2.0 * residue.imag / rate))

    lines += ["", "* sum of sections into 1 ohm"]
    for index, (node, gain) in enumerate(outputs, start=1):
        lines.append(f"Gsum{index} 0 sum {node} 0 {format_value(gain)}")
    lines.append("Rsum sum 0 1")

    lines += [
        "",
        "* bulk delay, driven stiff and matched at the far end",
        "Edrive line 0 sum 0 1",
        f"Tbulk line 0 far 0 z0={LINE_IMPEDANCE:g} td={format_value(model.delay)} rel=10",
        f"Rterm far 0 {LINE_IMPEDANCE:g}",
        "Eout out 0 far 0 1",
        "",
        f".ends {name}",
        "",
    ]
    return "\n".join(lines)


def ladder_path(fibre):
    check_fibre(fibre)
    return ROOT / "bench" / f"channel_{fibre}.sp"


# The vector fit iterates in floating point, so another machine's linear algebra moves
# the last digits of the ladder. A regenerated ladder matches the committed one when
# every word is the same and every number agrees to this relative tolerance, far
# below anything that moves a pulse response.
CHECK_TOLERANCE = 1e-5


def number(word):
    try:
        return float(word)
    except ValueError:
        return None


def ladder_differences(expected, actual):
    """Return the lines where two ladder texts differ beyond CHECK_TOLERANCE."""
    old_lines = expected.splitlines()
    new_lines = actual.splitlines()
    if len(old_lines) != len(new_lines):
        return [f"{len(old_lines)} lines committed, {len(new_lines)} regenerated"]
    found = []
    for index, (old, new) in enumerate(zip(old_lines, new_lines), start=1):
        old_words, new_words = old.split(), new.split()
        same = len(old_words) == len(new_words)
        for a, b in zip(old_words, new_words):
            x, y = number(a), number(b)
            if x is None or y is None:
                same = same and a == b
            else:
                same = same and abs(x - y) <= CHECK_TOLERANCE * max(abs(x), abs(y))
        if not same:
            found.append(f"line {index}: committed '{old}', regenerated '{new}'")
    return found


def check():
    """Regenerate each ladder in memory and compare it with the committed one."""
    failed = False
    for fibre in FIBRES:
        path = ladder_path(fibre)
        if not path.is_file():
            print(f"{fibre}: {path.relative_to(ROOT)} is missing")
            failed = True
            continue
        found = ladder_differences(path.read_text(), ladder_text(fibre))
        for line in found:
            print(f"{fibre}: {line}")
        print(f"{fibre}: {path.relative_to(ROOT)} {'differs' if found else 'matches'}"
              f" (relative tolerance {CHECK_TOLERANCE:g})")
        failed = failed or bool(found)
    return 1 if failed else 0


def main():
    if sys.argv[1:] == ["--check"]:
        return check()
    if sys.argv[1:]:
        print("usage: channel.py [--check]")
        return 2
    for fibre in FIBRES:
        model = fit(fibre)
        print(f"{fibre}: sigma {sigma(fibre) * 1e12:.2f} ps,"
              f" VCSEL loss {vcsel_loss_db(F_NYQUIST):.3f} dB at 800 MHz")

        loss = -20 * np.log10(abs(fitted_response([F_NYQUIST], fibre)[0]))
        print(f"{fibre}: {len(model.poles)} poles or pairs, fit loss {loss:.3f} dB,"
              f" bulk delay {model.delay * 1e12:.1f} ps")

        t, p = pulse_response(fibre)
        _, values = cursors(t, p)
        print(f"{fibre}: cursors pre {values[0]:.4f} main {values[1]:.4f} post {values[2]:.4f}")

        path = ladder_path(fibre)
        path.write_text(ladder_text(fibre))
        print(f"{fibre}: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
