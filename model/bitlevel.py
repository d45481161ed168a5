# Bit-level lane model
import math
import numbers
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.prbs import PERIOD, prbs7  # noqa: E402

FIBRES = ("short", "long")
SLICERS = ("d0", "e0", "d1", "e1")

NUMBERS = (
    "pp_ua", "gain_mv_per_ua", "zero_ua", "lsb_ua", "tap_mv", "thr_mv",
    "frontend_noise_mv", "slicer_noise_mv", "slicer_offset_mv", "phase_ps",
)
CODES = ("ctle", "gain", "tap_start", "dlev_start", "main")
FRONT_END_CODES = {"divide": 3, "load": 3}

NOISE_BLOCK = 4096


def check_section(section, where):
    """Return a checked copy of one fibre's parameters, or raise ValueError."""
    if not isinstance(section, dict):
        raise ValueError(f"{where} is not a table")
    checked = {}
    for key in NUMBERS:
        if key not in section:
            raise ValueError(f"{where} has no {key}")
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{where}.{key} must be a finite number, not {value!r}")
        checked[key] = float(value)
    for key in CODES:
        if key not in section:
            raise ValueError(f"{where} has no {key}")
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise ValueError(f"{where}.{key} must be an integer, not {value!r}")
        checked[key] = int(value)
    if "cursors_mv" not in section:
        raise ValueError(f"{where} has no cursors_mv")
    cursors = section["cursors_mv"]
    if not isinstance(cursors, (list, tuple)) or not cursors:
        raise ValueError(f"{where}.cursors_mv must be a non-empty list")
    for value in cursors:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{where}.cursors_mv holds {value!r}, not a finite number")
    checked["cursors_mv"] = [float(value) for value in cursors]

    # Ranges that the logic and the formula need
    if not 0 <= checked["main"] < len(cursors):
        raise ValueError(f"{where}.main {checked['main']} lies outside cursors_mv")
    if not 0 <= checked["ctle"] <= 15:
        raise ValueError(f"{where}.ctle {checked['ctle']} lies outside 0 to 15")
    if not 0 <= checked["gain"] <= 3:
        raise ValueError(f"{where}.gain {checked['gain']} lies outside 0 to 3")
    if not -63 <= checked["tap_start"] <= 63:
        raise ValueError(f"{where}.tap_start {checked['tap_start']} lies outside -63 to 63")
    if not 0 <= checked["dlev_start"] <= 127:
        raise ValueError(f"{where}.dlev_start {checked['dlev_start']} lies outside 0 to 127")
    for key in ("pp_ua", "lsb_ua", "thr_mv"):
        if checked[key] <= 0:
            raise ValueError(f"{where}.{key} must be positive, not {checked[key]}")
    for key in ("frontend_noise_mv", "slicer_noise_mv"):
        if checked[key] < 0:
            raise ValueError(f"{where}.{key} must not be negative, not {checked[key]}")

    # Carry the front-end codes when given. They are optional here because only
    # the logic bench needs them, and its own loader requires them.
    for key, high in FRONT_END_CODES.items():
        if key not in section:
            continue
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= high:
            raise ValueError(f"{where}.{key} must be an integer from 0 to {high}, not {value!r}")
        checked[key] = int(value)
    return checked


def load(path):
    """Read model/params/<corner>.toml and check both fibres."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no parameter file {path}")
    with path.open("rb") as handle:
        raw = tomllib.load(handle)
    if not isinstance(raw.get("corner"), str):
        raise ValueError(f"{path} has no corner name")
    params = {"corner": raw["corner"]}
    for fibre in FIBRES:
        if fibre not in raw:
            raise ValueError(f"{path} has no [{fibre}] table")
        params[fibre] = check_section(raw[fibre], f"{path} [{fibre}]")
    return params


def twos_complement(value):
    if not -128 <= value <= 127:
        raise ValueError(f"threshold {value} lies outside -128 to 127")
    return value


class BitLevel:
    """PRBS7 through one fibre's cursors, the front end's DC path, the DFE tap and four slicers.

    Codes are those on the pins: rdac 0 to 255, tap -63 to 63 (positive cancels a
    positive first post-cursor), thresholds two's complement -128 to 127 in the
    order d0, e0, d1, e1. Bit k lies on half k % 2.
    """

    def __init__(self, params, fibre, seed=1, offset_ua=0.0, slicer_offsets_mv=None,
                 lsb_ua=None, light_off=False, cursors_mv=None, main=None):
        if fibre not in FIBRES:
            raise ValueError(f"fibre must be one of {FIBRES}, not {fibre!r}")
        section = dict(params[fibre])
        if cursors_mv is not None:
            section["cursors_mv"] = list(cursors_mv)
        if main is not None:
            section["main"] = main
        self.parameters = check_section(section, f"[{fibre}]")
        if lsb_ua is not None:
            if lsb_ua <= 0:
                raise ValueError(f"lsb_ua must be positive, not {lsb_ua}")
            self.parameters["lsb_ua"] = float(lsb_ua)

        offsets = dict.fromkeys(SLICERS, 0.0)
        if slicer_offsets_mv is not None:
            unknown = set(slicer_offsets_mv) - set(SLICERS)
            if unknown:
                raise ValueError(f"unknown slicers {sorted(unknown)}")
            offsets.update({name: float(value) for name, value in slicer_offsets_mv.items()})
        self.offsets = np.array([offsets[name] + self.parameters["slicer_offset_mv"] for name in SLICERS])

        self.offset_ua = float(offset_ua)
        self.light_off = bool(light_off)
        self.rng = np.random.default_rng(seed)

        # Cursor sum over one PRBS7 period, which repeats exactly
        self.sent = prbs7(PERIOD)
        self.isi = np.zeros(PERIOD)
        for index, cursor in enumerate(self.parameters["cursors_mv"]):
            self.isi += cursor * np.roll(self.sent, index - self.parameters["main"])
        self.isi_list = self.isi.tolist()

        # Noise draws in blocks, scaled and offset in one step
        slicer = self.parameters["slicer_noise_mv"]
        self.scale = np.array([self.parameters["frontend_noise_mv"], slicer, slicer, slicer, slicer])
        self.shift = np.concatenate([[0.0], self.offsets])

        self.bit = 0
        self.previous = 0
        self.noise = np.empty((0, 5))
        self.noise_used = 0

    def sent_bits(self, first, count):
        return self.sent[(np.arange(first, first + count)) % PERIOD]

    def draw(self, count):
        """Front-end noise, then each slicer's noise less its offset, for the next count bits."""
        if self.noise_used + count > len(self.noise):
            rest = self.noise[self.noise_used:]
            blocks = -(-(count - len(rest)) // NOISE_BLOCK)
            fresh = self.rng.standard_normal((blocks * NOISE_BLOCK, 5)) * self.scale - self.shift
            self.noise = np.concatenate([rest, fresh])
            self.noise_used = 0
        block = self.noise[self.noise_used:self.noise_used + count]
        self.noise_used += count
        return block

    def dc_mv(self, rdac):
        parameters = self.parameters
        floor = parameters["pp_ua"] / 3.0 if self.light_off else 0.0
        current = parameters["zero_ua"] + self.offset_ua - floor - rdac * parameters["lsb_ua"]
        return parameters["gain_mv_per_ua"] * current

    def decide(self, count, rdac, tap, zero, thresholds):
        """Return data, error decisions and slicer inputs for the next count bits."""
        if not 0 <= rdac <= 255:
            raise ValueError(f"rdac {rdac} lies outside 0 to 255")
        if not -63 <= tap <= 63:
            raise ValueError(f"tap {tap} lies outside -63 to 63")
        if len(thresholds) != 4:
            raise ValueError("four thresholds are needed: d0, e0, d1, e1")
        parameters = self.parameters
        first = self.bit
        noise = self.draw(count).tolist()
        limits = [twos_complement(int(value)) * parameters["thr_mv"] for value in thresholds]
        dc = 0.0 if zero else self.dc_mv(rdac)
        feedback = 0.0 if zero else tap * parameters["tap_mv"]
        cursors = [0.0] * PERIOD if self.light_off else self.isi_list

        data = np.empty(count, dtype=np.uint8)
        error = np.empty(count, dtype=np.uint8)
        inputs = np.empty(count)
        previous = self.previous
        for index in range(count):
            bit = first + index
            draws = noise[index]
            data_slicer = 2 * (bit & 1)

            # Input, shorted when zero is asserted, then the tap from the previous decision
            if zero:
                y = 0.0
            else:
                y = (cursors[bit % PERIOD] + dc) + draws[0] - feedback * (2 * previous - 1)
            inputs[index] = y

            previous = 1 if y + draws[1 + data_slicer] - limits[data_slicer] > 0.0 else 0
            data[index] = previous
            error[index] = 1 if y + draws[2 + data_slicer] - limits[data_slicer + 1] > 0.0 else 0
        self.previous = previous
        self.bit += count
        return data, error, inputs

    def word(self, rdac, tap, zero, thresholds, size=8):
        """Return one deserialiser word of data and error bits, q0 in bit 0."""
        if self.bit % 2:
            raise ValueError("a word must start on an even bit")
        data, error, _ = self.decide(size, rdac, tap, zero, thresholds)
        weights = 1 << np.arange(size)
        return int(data @ weights), int(error @ weights)
