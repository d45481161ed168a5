# Superposition gap of the slice
from pathlib import Path

import numpy as np

from model import blocks, channel, eye_model, measure, prbs, spice

ROOT = blocks.ROOT
UI = blocks.UI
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
        raise blocks.BlockError("the tia cell has no PMOS on its input, so M2's current cannot be read")
    return names


def current_vector(device, model):
    return f"@n.{device}.n{model}[ids]"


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


def pulse_deck(header, netlist, vdd, fibre, mode, base=0.0, amplitude=1.0, tap=0, feedback=(), bits=None):
    """One bit of light from base to base + amplitude and back, through the channel and the slice.

    The clocks are parked low and the decision latches held by .ic, so that the tap carries
    its code's current without deciding, and every stage output is saved. Other bits can
    take the place of the one bit.
    """
    bits = pulse_bits() if bits is None else np.asarray(bits, dtype=np.uint8)
    times, values = prbs.pwl(bits, UI, v0=base, v1=base + amplitude)
    source = spice.pwl_source("Vbits", "bitsrc", "0", times, values)
    stop = bits.size * UI + channel.FIBRE_DELAY
    codes = blocks.mode_codes(mode, blocks.mean_code(mode["pp_ua"]), tap)

    nodes = [node for pair in STAGES.values() for node in pair]
    lets = [f"let {stage} = v({plus}) - v({minus})" for stage, (plus, minus) in STAGES.items()]
    currents = []
    for stage, pairs in PAIRS.items():
        for index, pair in enumerate(pairs):
            for side in ("xm1", "xm2"):
                vector = current_vector(f"{pair}.{side}", "sg13_lv_nmos")
                currents.append((f"{stage}{index}_{side[-1]}", vector))
    currents += [(f"m2_{index}", current_vector(f"xslice.xafe.xtia.{device}", "sg13_lv_pmos"))
                 for index, device in enumerate(feedback)]
    lets += [f"let {name} = {vector}" for name, vector in currents]
    light = "one bit of light"
    if (base, amplitude) != (0.0, 1.0):
        light = f"light from {base:g} by {amplitude:g} for one bit"

    return blocks.common(header, netlist, vdd) + f"""
.include {ROOT / 'bench' / f'channel_{fibre}.sp'}

* {light} into the channel and photodiode
{source}Rbits bitsrc bits 50
Xchannel bits x channel_{fibre}
Xpd x pad pdbias photodiode pp={mode['pp_ua']:g}u

* clocks parked low, divider in reset, decisions held
Vck0 ck0 0 0
Vck180 ck180 0 0
Vrstb rstb 0 0
{blocks.latch_ic(vdd)}

{blocks.slice_instance(codes)}

.options klu
{blocks.OPERATING_POINT}
.control
save {' '.join(f'v({node})' for node in nodes)} {' '.join(vector for _, vector in currents)}
tran 5p {stop} 0 {blocks.PULSE_STEP}
{chr(10).join(lets)}
wrdata pulse.dat {' '.join(STAGES)} {' '.join(name for name, _ in currents)}
.endc
.end
"""


def steering(record, stage):
    """Largest share of a stage's pair current that the signal steers, over the record."""
    shares = []
    for index in range(len(PAIRS[stage])):
        first = np.abs(record[f"{stage}{index}_1"])
        second = np.abs(record[f"{stage}{index}_2"])
        total = first + second
        if not np.all(total > 0):
            raise blocks.BlockError(f"the {stage} pair carries no current")
        shares.append(np.max(np.abs(first - second) / total))
    return float(max(shares))


def stage_records(data, fibre, feedback_count):
    """Each stage's pulse in mV with its baseline removed, the steering and M2's current range."""
    names = [*STAGES, *(f"{stage}{index}_{side}" for stage, pairs in PAIRS.items()
                        for index in range(len(pairs)) for side in "12")]
    names += [f"m2_{index}" for index in range(feedback_count)]
    missing = [name for name in names if name not in data]
    if missing:
        raise blocks.BlockError(f"the pulse record lacks {', '.join(missing)}")
    record = spice.distinct_times(data, names)
    t = record["time"]
    arrival = PARKED_BIT * UI + channel.FIBRE_DELAY - 4.0 * channel.sigma(fibre)
    traces = {stage: blocks.periodic_baseline(t, record[stage], arrival - 2 * UI, 2 * UI) * 1e3
              for stage in STAGES}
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
        raise blocks.BlockError(f"the pulse record cannot give every cursor ({error})") from error


def case_figures(full, quarter, falling, instant=None):
    """Gap and first post-cursor of one case from (t, mV) records of its full and quarter pulses.

    The main cursor lies at instant, or without one on the full pulse's peak (its trough when the
    light falls).
    """
    t, pulse = full
    try:
        t, pulse = measure.trace(t, pulse)
    except ValueError as error:
        raise blocks.BlockError(f"the full pulse record is unusable ({error})") from error
    if instant is None:
        instant = float(t[int(np.argmin(pulse) if falling else np.argmax(pulse))])
    main = eye_model.PRE
    full_cursors = cursors(t, pulse, instant)
    scaled = cursors(*quarter, instant) / QUARTER
    main_mv = float(full_cursors[main])
    if not (main_mv < 0 if falling else main_mv > 0):
        raise blocks.BlockError(f"the full pulse's main cursor is {main_mv:.2f} mV, of the wrong sign")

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
            raise blocks.BlockError(f"the {name} figure is not a finite number")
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


def run_level(header, netlist, vdd, fibre, mode, folder, feedback=()):
    """Stage records of the level run, with the lone one's main cursor and the run of ones' level in mV."""
    deck = pulse_deck(header, netlist, vdd, fibre, mode, feedback=feedback, bits=level_bits())
    print(f"superposition: {fibre} fibre, level run at divide {mode['divide']}, load {mode['load']}", flush=True)
    result = spice.run(deck, Path(folder), outputs=("pulse.dat",))
    records = stage_records(result.data["pulse.dat"], fibre, len(feedback))
    t, pulse = records["slicer"]
    lone = t < (1 + LEVEL_GAP) * UI + channel.FIBRE_DELAY
    records["main_mv"] = float(np.max(pulse[lone]))
    records["ones_mv"] = float(np.mean(pulse[t > t[-1] - UI]))
    return records


def run_pulse(header, netlist, vdd, fibre, mode, case, height, folder, tap=0, feedback=()):
    """Run one pulse deck and return its stage records (see stage_records)."""
    base, amplitude = CASES[case]
    scale = 1.0 if height == "full" else QUARTER
    deck = pulse_deck(header, netlist, vdd, fibre, mode, base, amplitude * scale, tap, feedback)
    print(f"superposition: {fibre} fibre, {case} {height} pulse, tap {tap}", flush=True)
    result = spice.run(deck, Path(folder) / f"{case}_{height}", outputs=("pulse.dat",))
    return stage_records(result.data["pulse.dat"], fibre, len(feedback))
