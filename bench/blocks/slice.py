# Slice deck parts
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
UI = 625e-12
IREF = 20e-6
REPLICA_UA = 32.0
NOMINAL_LSB_UA = 2.5
CLOCK_EDGE = 50e-12

# Codes of the example run files: the long fibre's mode at 200 uA pp
EXAMPLE_MODE = {"pp_ua": 200.0, "ctle": 5, "gain": 2, "divide": 0, "load": 3}

# Decision latches of the slice, even decision one and odd decision zero
LATCHES = {"xslice.d0": 1, "xslice.xdfe.d0b": 0, "xslice.d1": 0, "xslice.xdfe.d1b": 1}


class BlockError(RuntimeError):
    pass


def bits_of(value, count, signed=False):
    """Static code bits, LSB first, as node names vdd or vss."""
    low, high = (-(1 << (count - 1)), (1 << (count - 1)) - 1) if signed else (0, (1 << count) - 1)
    if not low <= value <= high:
        raise ValueError(f"code {value} does not fit {count} {'signed ' if signed else ''}bits")
    value &= (1 << count) - 1
    return ["vdd" if value >> bit & 1 else "vss" for bit in range(count)]


def code_pins(codes):
    """Pins of the slice that carry static codes, in its port order."""
    tap = codes["tap"]
    pins = bits_of(codes["rdac"], 8) + bits_of(codes["ctle"], 4)
    pins += bits_of(abs(tap), 6) + ["vdd" if tap < 0 else "vss"] + ["vss"] + bits_of(codes["gain"], 2)
    pins += bits_of(codes["divide"], 2) + bits_of(codes["load"], 2)
    for name in ("thr_d0", "thr_e0", "thr_d1", "thr_e1"):
        pins += bits_of(codes[name], 8, signed=True)
    return pins


def slice_instance(codes, pins=None):
    """The slice with its codes tied, its words loaded by logic inputs."""
    words = [f"dq{bit}" for bit in range(8)] + [f"eq{bit}" for bit in range(8)]
    pins = ["pad", "ck0", "ck180", "iref", "rstb"] + (pins or code_pins(codes)) + words
    pins += ["ck200", "ck100", "vdd", "vss"]
    lines = ["Xslice " + " ".join(pins[:5])]
    lines += ["+ " + " ".join(pins[start:start + 12]) for start in range(5, len(pins), 12)]
    lines[-1] += " slice"
    lines += [f"Xload{name} load{name} {name} vlogic vss sg13g2_inv_1" for name in words]
    lines += ["Xload200 load200 ck200 vlogic vss sg13g2_inv_4", "Xload100 load100 ck100 vlogic vss sg13g2_inv_2"]
    return "\n".join(lines)


def mean_code(pp_ua):
    """rdac code nearest the mean photocurrent plus the replica's sink."""
    return int(round((5 * pp_ua / 6 + REPLICA_UA) / NOMINAL_LSB_UA))


def floor_code(pp_ua):
    """rdac code estimate that zeroes the slicer input with the light at its floor."""
    return int(round((pp_ua / 3 + REPLICA_UA) / NOMINAL_LSB_UA))


def mode_codes(mode, rdac, tap=0):
    return {"rdac": rdac, "ctle": mode["ctle"], "gain": mode["gain"], "divide": mode["divide"], "load": mode["load"],
            "tap": tap, "thr_d0": 0, "thr_e0": 0, "thr_d1": 0, "thr_e1": 0}


def run_file(title, params=(), lines=(), control=True):
    """Text of a deck's run file: a title, .param lines and, for control, their .csparam copies, then element lines."""
    text = [f"* {title}"]
    text += [f".param {name}={value}" for name, value in params]
    text += [f".csparam {name}={{{name}}}" for name, _ in params] if control else []
    text += list(lines)
    return "\n".join(text) + "\n"


def finger_lines(feedback):
    """Run-file lines that list M2's fingers for the deck's control block, whose names the netlist decides."""
    return ["* name M2's fingers for the deck's saves", ".control", f"set feedback = ( {' '.join(feedback)} )",
            ".endc"]


def periodic_baseline(t, v, start, period):
    """v less the periodic waveform that it repeats over [start, start + period)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("the record needs increasing times and matching values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the record holds a value that is not a finite number")
    if period <= 0 or start < t[0] or start + period > t[-1]:
        raise ValueError("the baseline period lies outside the record")
    grid = start + np.linspace(0.0, period, 257)
    reference = np.interp(grid, t, v)
    folded = start + np.mod(t - start, period)
    return v - np.interp(folded, grid, reference)
