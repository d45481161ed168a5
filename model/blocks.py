# Block runs for the model
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from model import channel, prbs, spice

ROOT = Path(__file__).resolve().parent.parent
UI = 625e-12
IREF = 20e-6
LEVELS = ["spice/afe.sp", "spice/dfe.sp", "spice/slice.sp"]
REPLICA_UA = 32.0
NOMINAL_LSB_UA = 2.5
CLOCK_EDGE = 50e-12

# Pulse run: the bit of light, the record length and the clock phase. The
# phase only places the clock ripple, which the periodic baseline removes.
PULSE_BIT = 8
PULSE_BITS = 18
PULSE_PHASE = 100e-12
PULSE_STEP = 20e-12

# DC runs: rdac codes either side of the zero estimate, and a light step at
# the last code that spans about the same slicer-input range, so that the
# summer's compression cancels between gain and LSB
SWEEP_CODES = (-4, 4)
LIGHT_STEP_UA = NOMINAL_LSB_UA * (SWEEP_CODES[1] - SWEEP_CODES[0])
TAP_CODE = 20
TAP_LIGHT = 0.25
TAP_STOP = 6e-9

# Second pulse run with the tap on, which gives the tap step at the loop's
# own timing and the slicer input's own swing. It runs at the model's tap, and at
# least at this code so that the step stands clear of the clock ripple.
PULSE_TAP_LEAST = 4

# Gain choice: from the mode's own setting down, the first whose stages all steer at most their
# target share of the pair current and whose one level lies inside dlev's reach, which is
# 92 codes (127 less the worst trim of the slicer bench) at the lowest threshold LSB.
# The target sits 4% under the 0.3 budget for every stage, because on the short fibre at slow a
# level run read the summers at 0.297 where the superposition pulses at the model's tap read
# 0.310. A first-stage target of 0.25 took the long fibre at slow to divider code 2, where its
# front-end noise rose from 1.75 to 2.40 mV rms and the logic bench's quarter-light case at slow
# failed its check.
STEERING_TARGET = 0.28
REACH_MV = 150.0

# Level at each first-stage load code over the level at code 3, from the level runs at slow.
# The gain choice skips a code whose level, scaled from the last run, would still fail by
# more than CLEAR_MARGIN, so that it runs fewer level runs in turn.
LOAD_SCALE = (0.50, 0.60, 0.75, 1.0)
CLEAR_MARGIN = 1.1

# Share of the signal current that M1 keeps at each divider code, from bench/frontend.sp at
# slow on the short fibre's mean light. The gain choice skips divider codes in the same way.
DIVIDE_SHARE = (1.0, 0.68, 0.35, 0.30)

# Light sweep of the static curve, as a fraction of pp above the light's low level. It reaches
# past both levels, so that sums of cursors beyond them stay on measured points.
CURVE_LIGHT = (-0.3, 1.3, 0.02)

# Integrate the slicer-input noise to 10 GHz, past the summer's roll-off
NOISE_START = 1e6
NOISE_STOP = 10e9
NOISE_DECK_STOP = 20e9

# A 1 Tohm shunt at every node gives the stacked nodes of the threshold decoders a path
# at zero supply. Gmin stepping stays on, because with the divider on, source stepping
# alone failed on parked and clocked decks at typical and slow, and with the decision
# latches started apart gmin stepping takes no longer. The plain Newton attempt ahead of it
# failed on every slice deck and only cost its 100 iterations, so it is skipped (noopiter).
# Gmin stepping starts from zero either way, and the results agreed within 1e-8.
OPERATING_POINT = ".options rshunt=1e12 noopiter"

# The slicer runs take two processes for part of their time, so a corner's block runs hold at
# most four at once, which lets the lane's block stage end with the slicer runs.
RUNS_AT_ONCE = 3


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


def common(header, netlist, vdd):
    """Models, cells, levels and bench sources shared by every slice deck."""
    levels = "\n".join(f".include {ROOT / path}" for path in LEVELS)
    return f"""* Sumlux transistor lane
.include {header}
.include {netlist}
{levels}
.include {ROOT / 'bench' / 'photodiode.sp'}
.include sg13g2_stdcell.spice

* supplies: the slice, the logic inputs that load it, the photodiode bias, ground
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vpd pdbias 0 {vdd}
Vss vss 0 0

* 20 uA reference with a real source impedance
Iref vref iref {IREF}
Rref vref iref 1meg
Vref vref 0 {vdd}
Cref iref 0 0.5p
"""


# Decision latches of the slice, even decision one and odd decision zero
LATCHES = {"xslice.d0": 1, "xslice.xdfe.d0b": 0, "xslice.d1": 0, "xslice.xdfe.d1b": 1}


def latch_ic(vdd, card=".ic"):
    return card + " " + " ".join(f"v({node})={vdd if level else 0}" for node, level in LATCHES.items())


def clock_sources(vdd, phase):
    """Complementary 800 MHz clocks through 50 ohm, ck0 crossing mid-rail at phase."""
    delay = (phase - CLOCK_EDGE / 2) * 1e12
    edge, width, period = CLOCK_EDGE * 1e12, (UI - CLOCK_EDGE) * 1e12, 2 * UI * 1e12
    return f"""* complementary 800 MHz clocks through 50 ohm
Vck0 ck0s 0 pulse(0 {vdd} {delay:.3f}p {edge:g}p {edge:g}p {width:g}p {period:g}p)
Vck180 ck180s 0 pulse({vdd} 0 {delay:.3f}p {edge:g}p {edge:g}p {width:g}p {period:g}p)
Rck0 ck0s ck0 50
Rck180 ck180s ck180 50

* divider reset released after 2 ns
Vrstb rstbs 0 pwl(0 0 2n 0 2.1n {vdd})
Rrstb rstbs rstb 1k

* Start the decision latches apart. Left free, the operating point on the divided input at
* slow failed in source stepping with a latch at mid-rail, and the first clock edge overwrites them.
{latch_ic(vdd)}
"""


def mean_code(pp_ua):
    """rdac code nearest the mean photocurrent plus the replica's sink."""
    return int(round((5 * pp_ua / 6 + REPLICA_UA) / NOMINAL_LSB_UA))


def floor_code(pp_ua):
    """rdac code estimate that zeroes the slicer input with the light at its floor."""
    return int(round((pp_ua / 3 + REPLICA_UA) / NOMINAL_LSB_UA))


def mode_codes(mode, rdac, tap=0):
    return {"rdac": rdac, "ctle": mode["ctle"], "gain": mode["gain"], "divide": mode["divide"], "load": mode["load"],
            "tap": tap,
            "thr_d0": 0, "thr_e0": 0, "thr_d1": 0, "thr_e1": 0}


def pulse_deck(header, netlist, vdd, fibre, mode, tap=0):
    """One bit of light after a run of zeros, through the channel and the slice."""
    bits = np.zeros(PULSE_BITS, dtype=np.uint8)
    bits[PULSE_BIT] = 1
    times, values = prbs.pwl(bits, UI)
    source = spice.pwl_source("Vbits", "bitsrc", "0", times, values)
    stop = PULSE_BITS * UI + channel.FIBRE_DELAY
    codes = mode_codes(mode, mean_code(mode["pp_ua"]), tap)
    return common(header, netlist, vdd) + f"""
.include {ROOT / 'bench' / f'channel_{fibre}.sp'}

* one bit of light into the channel and photodiode
{source}Rbits bitsrc bits 50
Xchannel bits x channel_{fibre}
Xpd x pad pdbias photodiode pp={mode['pp_ua']:g}u

{clock_sources(vdd, PULSE_PHASE)}
{slice_instance(codes)}

.options klu
{OPERATING_POINT}
.control
save v(xslice.xdfe.sume_p) v(xslice.xdfe.sume_n) v(xslice.xdfe.sumo_p) v(xslice.xdfe.sumo_n) v(xslice.d0) v(xslice.d1)
tran 5p {stop} 0 {PULSE_STEP}
let even = v(xslice.xdfe.sume_p) - v(xslice.xdfe.sume_n)
let odd = v(xslice.xdfe.sumo_p) - v(xslice.xdfe.sumo_n)
let steereven = v(xslice.d1)
let steerodd = v(xslice.d0)
wrdata pulse.dat even odd steereven steerodd
.endc
.end
"""


def dc_pins(codes):
    """Code pins with rdac and the tap magnitude on sources that the sweep alters, tap sign set."""
    pins = code_pins(codes)
    pins[0:8] = [f"rb{bit}" for bit in range(8)]
    pins[12:18] = [f"tb{bit}" for bit in range(6)]
    pins[18] = "vdd"
    return pins


def set_code(prefix, count, value, vdd):
    return [f"alter v{prefix}{bit} dc={vdd if value >> bit & 1 else 0}" for bit in range(count)]


def dc_deck(header, netlist, vdd, mode, feedback=()):
    """Operating points over rdac and light, the tap step, then .noise at the mean light."""
    start = floor_code(mode["pp_ua"])
    mean = mean_code(mode["pp_ua"])
    codes = mode_codes(mode, start)
    sources = [f"Vrb{bit} rb{bit} 0 0" for bit in range(8)]
    sources += [f"Vtb{bit} tb{bit} 0 0" for bit in range(6)]
    slicer = "v(xslice.xdfe.sume_p) - v(xslice.xdfe.sume_n)"
    other = "v(xslice.xdfe.sumo_p) - v(xslice.xdfe.sumo_n)"

    steps = []
    for index, offset in enumerate(SWEEP_CODES[:-1]):
        steps += set_code("rb", 8, start + offset, vdd)
        steps += ["op", f"let code{index} = {start + offset}", f"let sweep{index} = {slicer}",
                  f"let other{index} = {other}", f"print code{index} sweep{index} other{index}"]

    # Take the last code and the light step from one two-point light sweep. Its second point
    # starts from the first one's solution instead of another round of gmin stepping.
    last = len(SWEEP_CODES) - 1
    light = LIGHT_STEP_UA / mode["pp_ua"]
    steps += set_code("rb", 8, start + SWEEP_CODES[last], vdd)
    steps += [f"dc vx 0 {light} {light}", f"let steps = {slicer}", f"let others = {other}",
              f"let code{last} = {start + SWEEP_CODES[last]}", f"let sweep{last} = steps[0]",
              f"let other{last} = others[0]", "let lit = steps[1]", f"print code{last} sweep{last} other{last}",
              "print lit"]

    # Run the clocks for a few cycles at the first code with some light, where
    # every decision is a one, without and with the tap. The tap runs with its
    # sign bit set, so it reinforces the ones rather than fighting them. The
    # summer output then sits near a one level, because the tap's step shrinks
    # there as the main pair leaves saturation.
    steps += set_code("rb", 8, start + SWEEP_CODES[0], vdd)
    steps += [f"alter vx dc={TAP_LIGHT}"]
    window = f"from={TAP_STOP - 2 * UI} to={TAP_STOP}"
    for state, code in (("off", 0), ("on", TAP_CODE)):
        steps += set_code("tb", 6, code, vdd)
        steps += [f"tran 5p {TAP_STOP} 0 20p", f"let even = {slicer}", f"let odd = {other}",
                  "let steereven = v(xslice.d1)", "let steerodd = v(xslice.d0)",
                  f"meas tran even{state} avg even {window}", f"meas tran odd{state} avg odd {window}",
                  f"meas tran steereven{state} avg steereven {window}",
                  f"meas tran steerodd{state} avg steerodd {window}"]
    steps += set_code("tb", 6, 0, vdd)
    steps += ["alter vx dc=0"]

    # Run the noise at the mean light and code on the sparse solver, because ngspice's .noise
    # does not run on KLU, which runs the other analyses here about 30% faster
    steps += set_code("rb", 8, mean, vdd)
    steps += ["alter vx dc=0.5", "option sparse",
              f"noise v(xslice.xdfe.sume_p, xslice.xdfe.sume_n) iin dec 20 {NOISE_START} {NOISE_DECK_STOP}",
              "setplot previous", "wrdata noise.dat onoise_spectrum"]

    # Sweep the static curve of the slicer input, and M2's current, against light first, at the
    # pulse runs' rdac code with the tap off. After the transients and .noise the sweep read a
    # flat line.
    currents = [f"@n.xslice.xafe.xtia.{device}.nsg13_lv_pmos[ids]" for device in feedback]
    curve = set_code("rb", 8, mean, vdd)
    curve += [f"save all {' '.join(currents)}"] if currents else []
    curve += [f"dc vx {CURVE_LIGHT[0]} {CURVE_LIGHT[1]} {CURVE_LIGHT[2]}", f"let even = {slicer}",
              f"let odd = {other}"]
    curve += [f"let m2_{index} = {vector}" for index, vector in enumerate(currents)]
    curve += [f"wrdata curve.dat even odd {' '.join(f'm2_{index}' for index in range(len(currents)))}",
              "destroy all", "save all"]
    steps = curve + steps

    return common(header, netlist, vdd) + f"""
* light as a DC level, with a small-signal current at the pad for .noise
Vx x 0 0
Xpd x pad pdbias photodiode pp={mode['pp_ua']:g}u
Iin 0 pad dc 0 ac 1

* rdac and tap magnitude bits on sources
{chr(10).join(sources)}

* clocks, parked at their start values for the operating points
{clock_sources(vdd, PULSE_PHASE)}
{slice_instance(codes, dc_pins(codes))}

.options klu
{OPERATING_POINT}
.control
{chr(10).join(steps)}
.endc
.end
"""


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


def pulse_response(data, fibre):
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


def dc_figures(result, mode):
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
    from model import stateye

    spectrum = data["noise.dat"]
    names = [name for name in spectrum if name != "frequency"]
    if "frequency" not in spectrum or len(names) != 1:
        raise BlockError(f"the noise record holds {sorted(spectrum)}")
    f = np.real(spectrum["frequency"])
    density = np.abs(spectrum[names[0]])
    return stateye.noise_rms(f, density, NOISE_STOP) * 1e3


def run_all(jobs, follow=None):
    """Run (name, callable) jobs, at most RUNS_AT_ONCE ngspice processes at once.

    After each job ends, follow(name, results), when given, returns further jobs to run.
    """
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {pool.submit(job): name for name, job in jobs}
        results = {}
        while futures:
            done, _ = wait(futures, return_when=FIRST_COMPLETED)
            for future in done:
                name = futures.pop(future)
                if future.exception() is not None:
                    for other in futures:
                        other.cancel()
                    raise future.exception()
                results[name] = future.result()
                for later, job in (follow(name, results) if follow else ()):
                    futures[pool.submit(job)] = later
        return results


def level_job(header, netlist, vdd, folder, choice, feedback):
    """A parked level run at the choice's present setting, as a named job."""
    from model import superposition

    divide, load = choice.setting()
    name = f"level_{choice.fibre}_{choice.mode['gain']}{divide}{load}"
    mode = dict(choice.mode)
    return name, lambda: superposition.run_level(header, netlist, vdd, choice.fibre, mode, folder / name, feedback)


def model_tap(pulse_result, dc_result, fibre, vdd):
    """Tap code that the model's eye centre gives, from a fibre's pulse and dc runs."""
    from model import eye_model

    t, pulse = pulse_response(pulse_result.data["pulse.dat"], fibre)
    tap_mv = tap_step(dc_result, vdd)
    instant = eye_model.eye_centre(t, pulse, tap_mv)
    cursors = eye_model.cursors_at(t, pulse, instant)
    return eye_model.tap_code(cursors[eye_model.PRE + 1], tap_mv)


class GainChoice:
    """The written gain rule, one parked level run a step, from a mode's own setting toward less gain.

    The divider is the only cut ahead of the first CTLE stage, so a first stage that steers too
    far steps the divider code up, with the load code back at its top. Otherwise each step lowers
    the first stage's load code, and once that is at its lowest, a one level beyond dlev's reach
    takes the summers from gain code 2 to 1. The gain code shunts the summer's output, so it
    moves the level but not the summer's steering.
    """

    def __init__(self, fibre, mode):
        self.fibre = fibre
        self.mode = dict(mode)
        self.steps = []
        self.done = False

    def setting(self):
        return self.mode["divide"], self.mode["load"]

    def judge(self, records):
        """Record one level run and move to the next setting, or stop."""
        main = records["main_mv"]
        level = records["ones_mv"] / 2
        steering = records["steering"]
        self.steps.append({"gain": self.mode["gain"], "divide": self.mode["divide"], "load": self.mode["load"],
                           "main_mv": main,
                           "one_level_mv": level, **{f"steering_{stage}": value for stage, value in steering.items()}})
        later = [stage for stage in steering if stage != "ctle1"]
        divide = self.mode["divide"]
        if steering["ctle1"] > STEERING_TARGET and divide < len(DIVIDE_SHARE) - 1:
            target = divide + 1
            while (target < len(DIVIDE_SHARE) - 1 and steering["ctle1"] * DIVIDE_SHARE[target] / DIVIDE_SHARE[divide]
                   > STEERING_TARGET * CLEAR_MARGIN):
                target += 1
            self.mode.update(divide=target, load=3)
        elif (any(steering[stage] > STEERING_TARGET for stage in later) or level > REACH_MV) and self.mode["load"] > 0:
            load = self.mode["load"]
            target = load - 1
            while target > 0 and self.fails_clearly(steering, later, level, LOAD_SCALE[target] / LOAD_SCALE[load]):
                target -= 1
            self.mode["load"] = target
        elif level > REACH_MV and self.mode["gain"] == 2:
            self.mode["gain"] = 1
        else:
            self.done = True

    @staticmethod
    def fails_clearly(steering, later, level, scale):
        """Whether a later stage's steering or the one level, scaled, would fail by more than CLEAR_MARGIN."""
        worst = max(steering[stage] for stage in later)
        return worst * scale > STEERING_TARGET * CLEAR_MARGIN or level * scale > REACH_MV * CLEAR_MARGIN

    def report(self):
        lines = []
        for step in self.steps:
            shares = ", ".join(f"{name[9:]} {value:.3f}" for name, value in step.items() if name.startswith("steering_"))
            lines.append(f"gain choice: {self.fibre} fibre, gain {step['gain']}, divide {step['divide']},"
                         f" load {step['load']}: main cursor"
                         f" {step['main_mv']:.1f} mV, one level {step['one_level_mv']:.1f} mV, steering {shares}")
        lines.append(f"gain choice: {self.fibre} fibre takes gain {self.mode['gain']}, divide {self.mode['divide']},"
                     f" load {self.mode['load']}")
        return "\n".join(lines)


def measure(header, netlist, vdd, folder, modes, loop=True):
    """Every block figure that the model needs at this corner.

    With loop true it adds the tap loop and tapped pulse, and the superposition pulses, which
    start once a fibre's pulse and dc runs give the model's tap.
    """
    from model import superposition

    folder = Path(folder)
    feedback = superposition.feedback_devices(Path(netlist).read_text())

    # Start the longest run first, and the gain choice of each fibre. The fibre's own runs
    # follow once its gain is chosen.
    choices = {fibre: GainChoice(fibre, mode) for fibre, mode in modes.items()}
    jobs = [("slicer_blocks", lambda: slicer_blocks(header, netlist, vdd, folder / "slicer_blocks", loop))]
    jobs.append(("slicer_noise", lambda: slicer_noise(header, netlist, vdd, folder / "slicer_noise")))
    jobs += [level_job(header, netlist, vdd, folder, choice, feedback) for choice in choices.values()]
    tapped = next(iter(modes))

    def fibre_runs(fibre):
        mode = choices[fibre].mode
        return [(f"pulse_{fibre}", lambda: spice.run(
                    pulse_deck(header, netlist, vdd, fibre, mode), folder / f"pulse_{fibre}", outputs=("pulse.dat",))),
                (f"dc_{fibre}", lambda: spice.run(
                    dc_deck(header, netlist, vdd, mode, feedback), folder / f"dc_{fibre}",
                    outputs=("noise.dat", "curve.dat")))]

    # Once a fibre's pulse and dc runs have ended, run its superposition pulses parked at the
    # model's tap, and for the first fibre the tapped pulse at that tap. A test tap fixed in
    # codes outgrew the pulse at low light and drove the decisions after the one.
    taps = {}

    def follow(name, results):
        later = []
        if name.startswith("level_"):
            choice = choices[name.split("_")[1]]
            choice.judge(results.pop(name))
            if choice.done:
                print(choice.report(), flush=True)
                later += fibre_runs(choice.fibre)
            else:
                later.append(level_job(header, netlist, vdd, folder, choice, feedback))
        for fibre in modes if loop else ():
            if fibre in taps or f"pulse_{fibre}" not in results or f"dc_{fibre}" not in results:
                continue
            mode = choices[fibre].mode
            taps[fibre] = model_tap(results[f"pulse_{fibre}"], results[f"dc_{fibre}"], fibre, vdd)
            if fibre == tapped:
                later.append((f"pulse_{fibre}_tap", lambda fibre=fibre, mode=mode: spice.run(
                    pulse_deck(header, netlist, vdd, fibre, mode, pulse_tap(taps[fibre])),
                    folder / f"pulse_{fibre}_tap", outputs=("pulse.dat",))))
            for case in superposition.CASES:
                for height in ("full", "quarter"):
                    later.append((f"superposition_{fibre}_{case}_{height}",
                                  lambda fibre=fibre, mode=mode, case=case, height=height: superposition.run_pulse(
                                      header, netlist, vdd, fibre, mode, case, height,
                                      folder / f"superposition_{fibre}", taps[fibre], feedback)))
        return later

    results = run_all(jobs, follow)

    # Keep the DC tap step of each fibre's gain code for the model. The step at
    # the sampling instant from the pulse runs is reported beside it, because
    # the model gave a worse lane agreement at two corners when it used that one.
    sample_delay = results["slicer_blocks"]["sample_delay_ps"] * 1e-12
    figures = {"slicer_noise": results["slicer_noise"], "slicer_blocks": results["slicer_blocks"]}
    if loop:
        code = pulse_tap(taps[tapped])
        figures["tap_pulse_mv"], ones = tap_in_lane(results[f"pulse_{tapped}"].data["pulse.dat"],
                                                    results[f"pulse_{tapped}_tap"].data["pulse.dat"], tapped,
                                                    sample_delay, code, vdd)
        print(f"tapped pulse: {tapped} fibre at tap {code}, ones decided at bits"
              f" {', '.join(f'{bit:+d}' for bit in ones)} from the main cursor", flush=True)
    for fibre in modes:
        mode = choices[fibre].mode
        dc = results[f"dc_{fibre}"]
        t, pulse = pulse_response(results[f"pulse_{fibre}"].data["pulse.dat"], fibre)
        light, level = static_curve(dc)
        if np.interp(1.0, light, level) - np.interp(0.0, light, level) < np.max(pulse):
            raise BlockError(f"the {fibre} fibre's static curve rises by less than one bit's pulse")
        figures[fibre] = dict(dc_figures(dc, mode), t=t, pulse_mv=pulse, tap_mv=tap_step(dc, vdd),
                              frontend_noise_mv=noise_figure(dc.data), curve_light=light, curve_mv=level,
                              curve_rdac=mean_code(mode["pp_ua"]), m2_curve_ua=feedback_current(dc, len(feedback)),
                              mode=mode, gain_steps=choices[fibre].steps)
        if loop:
            figures[fibre]["superposition_tap"] = taps[fibre]
            figures[fibre]["superposition_pulses"] = {
                (case, height): results[f"superposition_{fibre}_{case}_{height}"]
                for case in superposition.CASES for height in ("full", "quarter")}
    return figures


def slicer_noise(header, netlist, vdd, folder):
    try:
        from model import slicer_noise as module
    except ImportError as error:
        raise BlockError(f"the slicer noise measurement is missing ({error})") from error
    figures = module.measure(header, netlist, vdd, folder)
    for name in ("noise_mv", "offset_mv"):
        if name not in figures or not np.isfinite(figures[name]):
            raise BlockError(f"the slicer noise run gave no {name}")
    return figures


def slicer_blocks(header, netlist, vdd, folder, loop=True):
    try:
        from model import slicer_blocks as module
    except ImportError as error:
        raise BlockError(f"the slicer block measurement is missing ({error})") from error
    figures = module.measure(header, netlist, vdd, folder, loop)
    needed = ("aperture_ps", "sample_delay_ps", "thr_lsb_mv") + (("tap_loop_ps",) if loop else ())
    for name in needed:
        if name not in figures or not np.isfinite(figures[name]):
            raise BlockError(f"the slicer block run gave no {name}")
    return figures
