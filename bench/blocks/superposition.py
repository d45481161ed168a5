# Superposition gap of the slice
from pathlib import Path

import numpy as np

from bench import spice
from bench.blocks.slice import (EXAMPLE_MODE, UI, BlockError, finger_lines, mean_code, mode_codes, periodic_baseline,
                                run_file, slice_instance)
from model import channel, eye_model, measure, prbs

ROOT = spice.ROOT
DECK = "bench/slice_parked.sp"
RUN = "bench/runs/slice_parked.inc"
QUARTER = 0.25

# Bits source base and amplitude: a one after zeros, and a zero after ones
CASES = {"rising": (0.0, 1.0), "falling": (1.0, -1.0)}

# The parked decks sit at their operating point until the light arrives, so the light's bit
# comes two bits in rather than at the clocked pulse run's bit, which needs the clocks to settle.
# Eight bits after it hold the last post-cursor with 1 ns to spare at the latest model instant
# of the three corners (2.79 ns after the bit start).
PARKED_BIT = 2
PARKED_AFTER = 8

# Level run of the gain choice: the lone one's cursors end before the run of ones starts
LEVEL_GAP = 8
LEVEL_RUN = 8

# Differential stage outputs that the superposition pulses save, the TIA against its replica
STAGES = {
    "tia": ("xslice.xafe.tia_out", "xslice.xafe.rep_out"),
    "ctle1": ("xslice.xafe.ctle1p", "xslice.xafe.ctle1n"),
    "ctle2": ("xslice.ctlep", "xslice.ctlen"),
    "even": ("xslice.xdfe.sume_p", "xslice.xdfe.sume_n"),
    "odd": ("xslice.xdfe.sumo_p", "xslice.xdfe.sumo_n"),
}

# Input pairs whose share of their own current gives each stage's steering
PAIRS = {"ctle1": ("xslice.xafe.xctle1",), "ctle2": ("xslice.xafe.xctle2",),
         "summer": ("xslice.xdfe.xsume", "xslice.xdfe.xsumo")}


def feedback_devices(netlist_text):
    """Names of the PMOS devices of the tia cell with a drain or source on its input: M2's fingers."""
    names, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "tia"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and words[5].lower() == "sg13_lv_pmos":
            if "in" in (words[1].lower(), words[3].lower()):
                names.append(keyword)
    if not names:
        raise BlockError("the tia cell has no PMOS on its input, so M2's current cannot be read")
    return names


def pulse_bits():
    bits = np.zeros(PARKED_BIT + 1 + PARKED_AFTER, dtype=np.uint8)
    bits[PARKED_BIT] = 1
    return bits


def level_bits():
    """A lone one after zeros, then zeros for LEVEL_GAP bits and a run of LEVEL_RUN ones."""
    bits = np.zeros(PARKED_BIT + 1 + LEVEL_GAP + LEVEL_RUN, dtype=np.uint8)
    bits[PARKED_BIT] = 1
    bits[-LEVEL_RUN:] = 1
    return bits


def run_text(fibre, mode, base=0.0, amplitude=1.0, tap=0, feedback=(), bits=None, title=None):
    """Run file of the parked deck: one bit of light from base to base + amplitude and back.

    Other bits can take the place of the one bit. The control lines list M2's fingers, which
    the deck saves and writes as m2_0, m2_1 and so on.
    """
    channel.check_fibre(fibre)
    bits = pulse_bits() if bits is None else np.asarray(bits, dtype=np.uint8)
    times, values = prbs.pwl(bits, UI, v0=base, v1=base + amplitude)
    stop = bits.size * UI + channel.FIBRE_DELAY
    codes = mode_codes(mode, mean_code(mode["pp_ua"]), tap)

    if title is None:
        light = "one bit of light"
        if (base, amplitude) != (0.0, 1.0):
            light = f"light from {base:g} by {amplitude:g} for one bit"
        title = f"Slice parked run: {fibre} fibre, {light}, tap {tap}"

    lines = [spice.pwl_source("Vbits", "bitsrc", "0", times, values).rstrip("\n"),
             f"Xchannel bits x channel_{fibre}", slice_instance(codes), *finger_lines(feedback)]
    return run_file(title, [("pp", f"{mode['pp_ua']:g}u"), ("stop", f"{stop:g}")], lines)


def example():
    feedback = feedback_devices((ROOT / "spice" / "tia.sp").read_text())
    title = "Written by bench/blocks/superposition.py example(): long fibre, one bit of light, tap 0"
    return {RUN: run_text("long", EXAMPLE_MODE, feedback=feedback, title=title)}


def steering(record, stage):
    """Largest share of a stage's pair current that the signal steers, over the record."""
    shares = []
    for index in range(len(PAIRS[stage])):
        first = np.abs(record[f"{stage}{index}_1"])
        second = np.abs(record[f"{stage}{index}_2"])
        total = first + second
        if not np.all(total > 0):
            raise BlockError(f"the {stage} pair carries no current")
        shares.append(np.max(np.abs(first - second) / total))
    return float(max(shares))


def stage_records(data, fibre, feedback_count):
    """Each stage's pulse in mV with its baseline removed, the steering and M2's current range."""
    names = [*STAGES, *(f"{stage}{index}_{side}" for stage, pairs in PAIRS.items()
                        for index in range(len(pairs)) for side in "12")]
    names += [f"m2_{index}" for index in range(feedback_count)]
    missing = [name for name in names if name not in data]
    if missing:
        raise BlockError(f"the pulse record lacks {', '.join(missing)}")
    record = spice.distinct_times(data, names)
    t = record["time"]

    # Take each baseline over the last two UI before any light can arrive
    arrival = PARKED_BIT * UI + channel.FIBRE_DELAY - 4.0 * channel.sigma(fibre)
    traces = {stage: periodic_baseline(t, record[stage], arrival - 2 * UI, 2 * UI) * 1e3 for stage in STAGES}
    traces["slicer"] = 0.5 * (traces.pop("even") + traces.pop("odd"))

    shifted = t - PARKED_BIT * UI
    result = {stage: (shifted, trace) for stage, trace in traces.items()}
    result["steering"] = {stage: steering(record, stage) for stage in PAIRS}
    if feedback_count:
        m2 = np.abs(sum(record[f"m2_{index}"] for index in range(feedback_count))) * 1e6
        result["m2_ua"] = (float(np.min(m2)), float(np.max(m2)))
    return result


def cursors(t, pulse_mv, instant):
    """Cursors at instant + k UI for k from -PRE to POST, raising BlockError when the record misses one."""
    try:
        return eye_model.cursors_at(t, pulse_mv, instant)
    except ValueError as error:
        raise BlockError(f"the pulse record cannot give every cursor ({error})") from error


def case_figures(full, quarter, falling, instant=None):
    """Gap and first post-cursor of one case from (t, mV) records of its full and quarter pulses.

    The main cursor lies at instant, or without one on the full pulse's peak (its trough when the
    light falls).
    """
    t, pulse = full
    try:
        t, pulse = measure.trace(t, pulse)
    except ValueError as error:
        raise BlockError(f"the full pulse record is unusable ({error})") from error
    if instant is None:
        instant = float(t[int(np.argmin(pulse) if falling else np.argmax(pulse))])
    main = eye_model.PRE
    full_cursors = cursors(t, pulse, instant)
    scaled = cursors(*quarter, instant) / QUARTER
    main_mv = float(full_cursors[main])
    if not (main_mv < 0 if falling else main_mv > 0):
        raise BlockError(f"the full pulse's main cursor is {main_mv:.2f} mV, of the wrong sign")

    gaps = 100.0 * np.abs(full_cursors - scaled) / abs(main_mv)
    worst = int(np.argmax(gaps))
    figures = {
        "instant_ps": instant * 1e12,
        "main_mv": main_mv,
        "post_mv": float(full_cursors[main + 1]),
        "post_pct": float(100.0 * full_cursors[main + 1] / abs(main_mv)),
        "gap_pct": float(gaps[worst]),
        "gap_cursor": worst - main,
        "cursors_mv": full_cursors,
        "scaled_cursors_mv": scaled,
    }
    for name, value in figures.items():
        if not np.all(np.isfinite(value)):
            raise BlockError(f"the {name} figure is not a finite number")
    return figures


def figures_of(pulses, instant=None):
    """Both cases' figures and the larger gap from {(case, height): (t, mV)}, main cursors at instant."""
    cases = {case: case_figures(pulses[(case, "full")], pulses[(case, "quarter")], case == "falling", instant)
             for case in CASES}
    return {"superposition_pct": max(figures["gap_pct"] for figures in cases.values()), **cases}


def residuals_pct(figures, tap_correction_mv):
    """First post-cursor left after the tap for a current one and a current zero, in % of each main cursor.

    The rising pulse's post-cursor falls on the zero after its one, and the falling pulse's on the
    one after its zero.
    """
    rising, falling = figures["rising"], figures["falling"]
    zero = 100.0 * (rising["post_mv"] - tap_correction_mv) / abs(rising["main_mv"])
    one = 100.0 * (abs(falling["post_mv"]) - tap_correction_mv) / abs(falling["main_mv"])
    return {"one_pct": float(one), "zero_pct": float(zero)}


def run_level(setting, fibre, mode, folder, feedback=()):
    """Stage records of the level run, with the lone one's main cursor and the run of ones' level in mV."""
    text = run_text(fibre, mode, feedback=feedback, bits=level_bits(),
                    title=f"Slice parked level run: {fibre} fibre, a lone one, then a run of ones")
    print(f"superposition: {fibre} fibre, level run at divide {mode['divide']}, load {mode['load']}", flush=True)
    result = spice.run_deck(DECK, setting, Path(folder), text, outputs=("pulse.dat",))
    records = stage_records(result.data["pulse.dat"], fibre, len(feedback))

    # Read the lone one before the run of ones starts
    t, pulse = records["slicer"]
    lone = t < (1 + LEVEL_GAP) * UI + channel.FIBRE_DELAY
    records["main_mv"] = float(np.max(pulse[lone]))
    records["ones_mv"] = float(np.mean(pulse[t > t[-1] - UI]))
    return records


def run_pulse(setting, fibre, mode, case, height, folder, tap=0, feedback=()):
    """Run one parked pulse and return its stage records (see stage_records)."""
    base, amplitude = CASES[case]
    scale = 1.0 if height == "full" else QUARTER
    text = run_text(fibre, mode, base, amplitude * scale, tap, feedback)
    print(f"superposition: {fibre} fibre, {case} {height} pulse, tap {tap}", flush=True)
    result = spice.run_deck(DECK, setting, Path(folder) / f"{case}_{height}", text, outputs=("pulse.dat",))
    return stage_records(result.data["pulse.dat"], fibre, len(feedback))
