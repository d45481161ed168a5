# Slice dc runs
import numpy as np

from bench import spice
from bench.blocks.pulse import PULSE_PHASE, clock_delay
from bench.blocks.slice import (EXAMPLE_MODE, NOMINAL_LSB_UA, BlockError, code_pins, finger_lines, floor_code,
                                mean_code, mode_codes, run_file, slice_instance)
from bench.blocks.superposition import feedback_devices
from model.stateye import noise_rms

DECK = "bench/slice_dc.sp"
RUN = "bench/runs/slice_dc.inc"
OUTPUTS = ("noise.dat", "curve.dat")

# DC runs: rdac codes either side of the zero estimate, and a light step at
# the last code that spans about the same slicer-input range, so that the
# summer's compression cancels between gain and LSB
SWEEP_CODES = (-4, 4)
LIGHT_STEP_UA = NOMINAL_LSB_UA * (SWEEP_CODES[1] - SWEEP_CODES[0])
TAP_CODE = 20
TAP_LIGHT = 0.25
TAP_STOP = 6e-9

# Light sweep of the static curve, as a fraction of pp above the light's low level. It reaches
# past both levels, so that sums of cursors beyond them stay on measured points.
CURVE_LIGHT = (-0.3, 1.3, 0.02)

# Integrate the slicer-input noise to 10 GHz, past the summer's roll-off
NOISE_START = 1e6
NOISE_STOP = 10e9
NOISE_DECK_STOP = 20e9


def dc_pins(codes):
    """Code pins with rdac and the tap magnitude on sources that the sweep alters, tap sign set."""
    pins = code_pins(codes)
    pins[0:8] = [f"rb{bit}" for bit in range(8)]
    pins[12:18] = [f"tb{bit}" for bit in range(6)]
    pins[18] = "vdd"
    return pins


def command_number(name, value):
    """value as text that survives the control block's $& substitution, which keeps six digits."""
    text = f"{value:g}"
    if float(text) != value:
        raise BlockError(f"{name} = {value!r} would reach the dc deck's analyses as {text}")
    return text


def run_text(mode, feedback, title):
    """Run file of slice_dc.sp: the light, the codes and spans of its analyses, M2's fingers and the slice."""
    start = floor_code(mode["pp_ua"])
    codes = mode_codes(mode, start)
    light = LIGHT_STEP_UA / mode["pp_ua"]
    spans = [("light_step", light), ("tap_stop", TAP_STOP), ("curve_start", CURVE_LIGHT[0]),
             ("curve_stop", CURVE_LIGHT[1]), ("curve_step", CURVE_LIGHT[2]), ("noise_start", NOISE_START),
             ("noise_stop", NOISE_DECK_STOP)]
    params = [("pp", f"{mode['pp_ua']:g}u"), ("clock_delay", clock_delay(PULSE_PHASE)),
              ("rdac_mean", mean_code(mode["pp_ua"]))]
    params += [("rdac_first", start + SWEEP_CODES[0]), ("rdac_last", start + SWEEP_CODES[-1])]
    params += [("tap_code", TAP_CODE), ("tap_light", TAP_LIGHT)]
    params += [(name, command_number(name, value)) for name, value in spans]
    return run_file(title, params, [slice_instance(codes, dc_pins(codes)), *finger_lines(feedback)])


def run(setting, mode, folder, feedback=()) -> spice.Result:
    """Operating points over rdac and light, the tap step, then .noise at the mean light."""
    title = (f"DC run: {mode['pp_ua']:g} uA pp, ctle {mode['ctle']}, gain {mode['gain']}, divide {mode['divide']},"
             f" load {mode['load']}, M2 in {len(feedback)} fingers")
    return spice.run_deck(DECK, setting, folder, run_text(mode, feedback, title), outputs=OUTPUTS)


def example():
    mode = EXAMPLE_MODE
    feedback = feedback_devices((spice.ROOT / "spice" / "tia.sp").read_text())
    title = (f"Written by bench/blocks/dc.py example(): long fibre at {mode['pp_ua']:g} uA pp, ctle {mode['ctle']},"
             f" gain {mode['gain']}, divide {mode['divide']}, load {mode['load']}")
    return {RUN: run_text(mode, feedback, title)}


def figures(result, mode):
    """gain_mv_per_ua, zero_ua and lsb_ua from the operating points."""
    codes = np.array([result.measure(f"code{index}") for index in range(len(SWEEP_CODES))])
    sweep = np.array([result.measure(f"sweep{index}") for index in range(len(SWEEP_CODES))]) * 1e3
    light_ua = LIGHT_STEP_UA
    last = len(SWEEP_CODES) - 1
    gain = (result.measure("lit") - result.measure(f"sweep{last}")) * 1e3 / light_ua
    if not gain > 0:
        raise BlockError(f"more light moved the slicer input by {gain:.3g} mV/uA; the polarity is wrong")

    slope, intercept = np.polyfit(codes, sweep, 1)
    lsb_ua = -slope / gain
    if not lsb_ua > 0:
        raise BlockError(f"a higher rdac code raised the slicer input ({slope:.3g} mV a code)")
    zero_code = -intercept / slope
    if not 0 <= zero_code <= 255:
        raise BlockError(f"no rdac code zeroes the slicer input at the light floor ({zero_code:.1f})")
    return {"gain_mv_per_ua": float(gain), "lsb_ua": float(lsb_ua), "zero_ua": float(zero_code * lsb_ua)}


def static_curve(result):
    """Light fraction and slicer input in mV, both halves averaged, from the dc deck's light sweep."""
    data = result.data["curve.dat"]
    light = np.real(data["v-sweep"])
    level = 0.5 * (np.real(data["even"]) + np.real(data["odd"])) * 1e3
    if light.size < 3 or np.any(np.diff(light) <= 0) or not np.all(np.isfinite(level)):
        raise BlockError("the light sweep gave no usable curve")
    if np.any(np.diff(level) < 0):
        raise BlockError("the slicer input falls as the light rises in the sweep")
    return light, level


def feedback_current(result, count):
    """Light fraction and M2's current in uA over the dc deck's light sweep."""
    data = result.data["curve.dat"]
    names = [f"m2_{index}" for index in range(count)]
    if not names or any(name not in data for name in names):
        raise BlockError("the light sweep holds no M2 current")
    current = np.abs(sum(np.real(data[name]) for name in names)) * 1e6
    return np.real(data["v-sweep"]), current


def tap_step(result, vdd):
    """Slicer-input change per tap code, per side, from both halves."""
    steps = []
    for half, steer in (("even", "steereven"), ("odd", "steerodd")):
        levels = [result.measure(f"{steer}{state}") for state in ("off", "on")]
        if any(0.1 * vdd < level < 0.9 * vdd for level in levels) or (levels[0] > vdd / 2) != (levels[1] > vdd / 2):
            raise BlockError(f"the decision that steers the {half} tap averages {levels[0]:.2f} and {levels[1]:.2f} V")
        sign = 1.0 if levels[1] > vdd / 2 else -1.0
        change = (result.measure(f"{half}on") - result.measure(f"{half}off")) * 1e3

        # the tap ran with its sign bit set, so it adds tap_mv a code times (2d - 1)
        steps.append(change / (TAP_CODE * sign))
    if min(steps) <= 0:
        raise BlockError(f"a negative tap did not follow the previous decision ({steps})")
    if abs(steps[0] - steps[1]) > 0.2 * max(steps):
        raise BlockError(f"the two halves give tap steps of {steps[0]:.3f} and {steps[1]:.3f} mV")
    return float(np.mean(steps))


def noise_figure(data):
    """Rms noise at the slicer input in mV, integrated to NOISE_STOP."""
    spectrum = data["noise.dat"]
    names = [name for name in spectrum if name != "frequency"]
    if "frequency" not in spectrum or len(names) != 1:
        raise BlockError(f"the noise record holds {sorted(spectrum)}")
    f = np.real(spectrum["frequency"])
    density = np.abs(spectrum[names[0]])
    return noise_rms(f, density, NOISE_STOP) * 1e3
