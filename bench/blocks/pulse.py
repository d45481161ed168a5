# Clocked pulse runs
import numpy as np

from bench import spice
from bench.blocks.slice import (CLOCK_EDGE, EXAMPLE_MODE, UI, BlockError, mean_code, mode_codes, periodic_baseline,
                                run_file, slice_instance)
from model import channel, prbs

DECK = "bench/slice_pulse.sp"
RUN = "bench/runs/slice_pulse.inc"
OUTPUT = "pulse.dat"

# Pulse run: the bit of light, the record length and the clock phase. The
# phase only places the clock ripple, which the periodic baseline removes.
PULSE_BIT = 8
PULSE_BITS = 18
PULSE_PHASE = 100e-12
PULSE_STEP = 20e-12

# Second pulse run with the tap on, which gives the tap step at the loop's
# own timing and the slicer input's own swing. It runs at the model's tap, and at
# least at this code so that the step stands clear of the clock ripple.
PULSE_TAP_LEAST = 4


def clock_delay(phase):
    """Delay of the ck0 pulse source that puts its mid-rail crossing at phase, as a .param value."""
    return f"{(phase - CLOCK_EDGE / 2) * 1e12:.3f}p"


def run_text(fibre, mode, tap, title):
    """Run file of slice_pulse.sp: the light, the bit source, the fibre and the slice at the mode's codes."""
    channel.check_fibre(fibre)
    bits = np.zeros(PULSE_BITS, dtype=np.uint8)
    bits[PULSE_BIT] = 1
    times, values = prbs.pwl(bits, UI)
    stop = PULSE_BITS * UI + channel.FIBRE_DELAY
    codes = mode_codes(mode, mean_code(mode["pp_ua"]), tap)
    params = [("pp", f"{mode['pp_ua']:g}u"), ("clock_delay", clock_delay(PULSE_PHASE)), ("stop", f"{stop}"),
              ("step", f"{PULSE_STEP}")]
    lines = [spice.pwl_source("Vbits", "bitsrc", "0", times, values).rstrip("\n"), f"Xchannel bits x channel_{fibre}",
             slice_instance(codes)]
    return run_file(title, params, lines)


def run(setting, fibre, mode, folder, tap=0) -> spice.Result:
    """One bit of light after a run of zeros, through the channel and the slice, with the tap at a code."""
    title = (f"Pulse run: {fibre} fibre at {mode['pp_ua']:g} uA pp, ctle {mode['ctle']}, gain {mode['gain']},"
             f" divide {mode['divide']}, load {mode['load']}, tap {tap}")
    return spice.run_deck(DECK, setting, folder, run_text(fibre, mode, tap, title), outputs=(OUTPUT,))


def example():
    mode = EXAMPLE_MODE
    title = (f"Written by bench/blocks/pulse.py example(): long fibre at {mode['pp_ua']:g} uA pp,"
             f" ctle {mode['ctle']}, gain {mode['gain']}, divide {mode['divide']}, load {mode['load']}, tap 0")
    return {RUN: run_text("long", mode, 0, title)}


def response(data, fibre):
    """Pulse at the slicer input in mV, both halves averaged, ripple removed."""
    record = spice.distinct_times(data, ("even", "odd"))
    t = record["time"]
    trace = 0.5 * (record["even"] + record["odd"])

    # Take the baseline over the last two UI before any light can arrive
    arrival = PULSE_BIT * UI + channel.FIBRE_DELAY - 4.0 * channel.sigma(fibre)
    pulse = periodic_baseline(t, trace, arrival - 2 * UI, 2 * UI)
    return t - PULSE_BIT * UI, pulse * 1e3


def half_pulses(data, fibre):
    """Time from the start of the record and each half's pulse in mV, ripple and tap baseline removed."""
    record = spice.distinct_times(data, ("even", "odd"))
    t = record["time"]
    arrival = PULSE_BIT * UI + channel.FIBRE_DELAY - 4.0 * channel.sigma(fibre)
    pulses = {half: periodic_baseline(t, record[half], arrival - 2 * UI, 2 * UI) * 1e3
              for half in ("even", "odd")}
    return t, pulses, arrival


def pulse_tap(model_code):
    return max(PULSE_TAP_LEAST, abs(int(model_code)))


def tap_in_lane(plain, tapped, fibre, sample_delay, code, vdd, phase=PULSE_PHASE):
    """Tap step per code, per side, at the sampling instant after the pulse's one decision.

    Also returns the bits, in UI from the pulse's main cursor, that the slicers decided as ones.
    """
    t, off, arrival = half_pulses(plain, fibre)
    t_on, on, _ = half_pulses(tapped, fibre)
    if abs(t[-1] - t_on[-1]) > UI:
        raise BlockError("the two pulse records differ in length")
    record = spice.distinct_times(tapped)
    if "steereven" not in record or "steerodd" not in record:
        raise BlockError("the tapped pulse record holds no decisions")

    # Sample both halves where their slicers sample, with the decision that steers each tap
    samples = []
    for offset, half in ((0.0, "even"), (UI, "odd")):
        instants = phase + offset + sample_delay + 2 * UI * np.arange(int(t[-1] / (2 * UI)) + 1)
        instants = instants[(instants > arrival - 2 * UI) & (instants < min(t[-1], t_on[-1]))]
        for instant in instants:
            steer = float(np.interp(instant, record["time"], record[f"steer{half}"]))
            if not np.isfinite(steer) or 0.1 * vdd < steer < 0.9 * vdd:
                raise BlockError(f"the decision that steers the {half} tap sits at {steer:.2f} V"
                                 f" at {instant * 1e9:.3f} ns")
            change = float(np.interp(instant, t_on, on[half]) - np.interp(instant, t, off[half]))
            samples.append((instant, change, steer > vdd / 2, float(np.interp(instant, t, off[half]))))
    samples.sort()
    if any(one for instant, _, one, _ in samples if instant <= arrival):
        raise BlockError("a decision before the light arrived was a one, so the tap had no zero baseline")
    samples = [sample for sample in samples if sample[0] > arrival]
    if len(samples) < 2:
        raise BlockError("no sampling instant lies in the pulse records")

    # Read the step at the bit after the main cursor. The tap lifts the zeros, so the first
    # pre-cursor can also cross the threshold and steer the main cursor's own tap. Each bit is
    # therefore judged by the decision that steered its tap.
    main = max(range(len(samples) - 1), key=lambda index: samples[index][3])
    _, change, one, _ = samples[main + 1]
    if not one or not change < 0:
        raise BlockError(f"the tap did not follow the pulse's one decision (change {change:.2f} mV)")
    for instant, other, followed, _ in samples:
        if followed and not other < -0.5 * abs(change):
            raise BlockError(f"the tap moved the pulse by {other:.2f} mV after a decision of one"
                             f" at {instant * 1e9:.3f} ns, against {change:.2f} mV after the pulse's one")
        if not followed and abs(other) > 0.5 * abs(change):
            raise BlockError(f"the tap moved the pulse by {other:.2f} mV after a decision of zero"
                             f" at {instant * 1e9:.3f} ns, against {change:.2f} mV after the pulse's one")
    ones = [round((instant - samples[main][0]) / UI) - 1 for instant, _, one, _ in samples if one]
    return float(-change / (2 * code)), ones
