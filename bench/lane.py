#!/usr/bin/env python3
"""Sumlux model and transistor lane"""

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import spice  # noqa: E402
from bench.blocks import runs, superposition, transient  # noqa: E402
from bench.blocks.slice import IREF, UI, BlockError  # noqa: E402
from model import channel, eye_model, measure, params, prbs  # noqa: E402

LATENCY_BITS = 24
LANE_FIBRE = "long"
CODE_NAMES = ("rdac", "ctle", "gain", "divide", "load", "tap", "thr_d0", "thr_e0", "thr_d1", "thr_e1", "dlev")

# Channel modes: light at the photodiode and the CTLE and summer gain codes that each fibre gets
MODES = {"long": {"pp_ua": 200.0, "ctle": 5, "gain": 2, "divide": 0, "load": 3},
         "short": {"pp_ua": 400.0, "ctle": 0, "gain": 2, "divide": 2, "load": 3}}

# Lanes that the lane stage can run, chosen by --lane or SUMLUX_LANE
LANES = ("long", "short", "phase")

# Phase sweep around the chosen bench phase
PHASE_STEP_PS = 25.0
PHASE_STEPS = 4
PHASE_PEAK_PS = 25.0
PHASE_LEAST_PS = 50.0
SWEEP_RUNS = 4

# Records that each lane and the phase sweep write once they have run through
LANE_RECORDS = {"long": "long_lane.txt", "short": "short_lane.txt"}
SWEEP_RECORD = "phase_sweep.csv"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"lane: {name} is not set; run the bench through signoff")
    return value


def run_model(setting, corner, folder, loop=True):
    """Block runs at the corner, then the statistical eye of each fibre.

    With loop false the slicer's tap loop and kickback run and the tapped pulse run, which the model
    does not use, are left out.
    """
    print(f"model: block runs at {corner} (pulses, operating points, .noise, slicer noise, slicer timing)",
          flush=True)
    figures = runs.measure(setting, folder, MODES, loop)
    noise = figures["slicer_noise"]
    timing = figures["slicer_blocks"]
    thr_mv = timing["thr_lsb_mv"]
    sample_delay = timing["sample_delay_ps"] * 1e-12
    at_instant = f" ({figures['tap_pulse_mv']:.3f} at the sampling instant)" if loop else ""
    print(f"model: slicer noise {noise['noise_mv']:.3f} mV rms, offset {noise['offset_mv']:.2f} mV,"
          f" threshold LSB {thr_mv:.3f} mV, sample delay {timing['sample_delay_ps']:.1f} ps,"
          f" tap step at DC {figures['long']['tap_mv']:.3f} mV a code on the long fibre{at_instant},"
          f" {figures['short']['tap_mv']:.3f} on the short", flush=True)

    sections, estimates = {}, {}
    for fibre in MODES:
        block = figures[fibre]
        mode = block["mode"]

        # Leave half a threshold LSB and half an rdac step, because the offset
        # loop stops within half a code of each crossing's midpoint
        offset = thr_mv / 2 + block["gain_mv_per_ua"] * block["lsb_ua"] / 2
        estimate = eye_model.estimate(block["t"], block["pulse_mv"], block["tap_mv"],
                                      block["frontend_noise_mv"], noise["noise_mv"], offset)
        main = estimate.main
        dlev = int(np.clip(np.rint(estimate.cursors_mv[main] / (2 * thr_mv)), 0, eye_model.DLEV_LIMIT))

        # Give the bit-level model the pulse's own DC gain rather than the
        # operating points' gain at mid-scale. The pulse starts from the zero
        # level, where the summer compresses, and the offset loop must see the
        # cursors and the rdac current on one scale to centre the eye.
        pulse_gain = eye_model.pulse_sum(block["t"], block["pulse_mv"], estimate.instant) / mode["pp_ua"]
        sections[fibre] = {
            "pp_ua": mode["pp_ua"], "ctle": mode["ctle"], "gain": mode["gain"],
            "divide": mode["divide"], "load": mode["load"],
            "tap_start": estimate.tap, "dlev_start": dlev,
            "cursors_mv": list(estimate.cursors_mv), "main": main,
            "gain_mv_per_ua": pulse_gain, "zero_ua": block["zero_ua"], "lsb_ua": block["lsb_ua"],
            "tap_mv": block["tap_mv"], "thr_mv": thr_mv, "frontend_noise_mv": block["frontend_noise_mv"],
            "slicer_noise_mv": noise["noise_mv"], "slicer_offset_mv": noise["offset_mv"],
            "phase_ps": eye_model.bench_phase(estimate.instant, sample_delay) * 1e12,
        }
        estimates[fibre] = estimate

    # write the bit-level parameters for model/params.py and the logic
    (folder / "params.toml").write_text(params.text(corner, sections))
    for fibre in MODES:
        section, estimate = sections[fibre], estimates[fibre]
        cursors = " ".join(f"{value:.1f}" for value in estimate.cursors_mv)
        print(f"gain_summer_{fibre} = {section['gain']}", flush=True)
        print(f"gain_divide_{fibre} = {section['divide']}", flush=True)
        print(f"gain_load_{fibre} = {section['load']}", flush=True)
        print(f"model: {fibre} fibre at {section['pp_ua']:.0f} uA pp, CTLE {section['ctle']}, divide"
              f" {section['divide']}, load {section['load']}, summer gain {section['gain']}:"
              f" cursors {cursors} mV (main {estimate.main}) at {estimate.instant * 1e12:.0f} ps after"
              f" the bit start, tap {estimate.tap}, first post-cursor left"
              f" {estimate.residual_mv[estimate.main + 1]:.1f} mV", flush=True)
        print(f"model: {fibre} fibre gain {section['gain_mv_per_ua']:.3f} mV/uA from the pulse,"
              f" {figures[fibre]['gain_mv_per_ua']:.3f} mV/uA at mid-scale, zero {section['zero_ua']:.1f} uA,"
              f" rdac LSB {section['lsb_ua']:.3f} uA, front-end noise {section['frontend_noise_mv']:.3f} mV rms,"
              f" bench phase {section['phase_ps']:.0f} ps", flush=True)
    # print the slicer block run, kickback included
    for name in ("aperture_ps", "thr_lsb_mv"):
        print(f"{name} = {timing[name]:.2f}", flush=True)
    if loop:
        for name in ("kick_small_mv", "kick_small_lead_ps", "kick_dlev_mv", "kick_dlev_lead_ps"):
            print(f"{name} = {timing[name]:.2f}", flush=True)
        print("model: a kick lead is the time from the kick's half height to the decision, negative when the"
              " kick lands after it", flush=True)

    for fibre in MODES:
        estimate = estimates[fibre]
        print(f"{fibre}_opening_mv = {estimate.opening_mv:.2f}   model estimate at BER 1e-12, sigma"
              f" {estimate.sigma_mv:.2f} mV (front end {sections[fibre]['frontend_noise_mv']:.2f},"
              f" slicer {noise['noise_mv']:.2f}, 3 ps rms clock jitter {estimate.jitter_mv:.2f}),"
              f" residual offset {estimate.offset_mv:.2f} mV", flush=True)

    # superposition gap and the first post-cursor left after the tap for each current bit
    for fibre in MODES if loop else ():
        print_levels(fibre, figures[fibre], estimates[fibre])
    return figures, sections, estimates


def stage_pulses(pulses, stage):
    return {key: records[stage] for key, records in pulses.items()}


def print_levels(fibre, block, estimate):
    """Superposition gap of every stage, each stage's steering, M2's current and the post-cursors left."""
    pulses = block["superposition_pulses"]
    tap = block["superposition_tap"]
    superposed = superposition.figures_of(stage_pulses(pulses, "slicer"), estimate.instant)
    residuals = superposition.residuals_pct(superposed, 2 * tap * block["tap_mv"])
    eye_mv = eye_model.worst_eye(estimate.residual_mv, estimate.main)
    gap_mv = max(abs(superposed[case]["gap_pct"] * superposed[case]["main_mv"]) / 100
                 for case in superposition.CASES)
    print(f"superposition_{fibre}_pct = {superposed['superposition_pct']:.2f}   full pulse against four"
          f" quarter pulses at the model's cursor instants, tap {tap}, rising {superposed['rising']['gap_pct']:.2f}%"
          f" (main {superposed['rising']['main_mv']:.1f} mV), falling {superposed['falling']['gap_pct']:.2f}%"
          f" (main {superposed['falling']['main_mv']:.1f} mV)", flush=True)
    if eye_mv > 0:
        print(f"superposition_{fibre}_eye_pct = {100 * gap_mv / eye_mv:.2f}   the larger gap, {gap_mv:.1f} mV,"
              f" against the model's noise-free inner eye of {eye_mv:.1f} mV", flush=True)
    else:
        print(f"lane: the {fibre} fibre's noise-free inner eye is {eye_mv:.1f} mV, so its gap of {gap_mv:.1f} mV"
              " has no share of it", flush=True)

    # each stage's own gap, main cursor at its own peak
    before = 0.0
    for stage in ("tia", "ctle1", "ctle2"):
        gap = superposition.figures_of(stage_pulses(pulses, stage))["superposition_pct"]
        print(f"gap_{stage}_{fibre}_pct = {gap:.2f}   added {gap - before:+.2f}", flush=True)
        before = gap
    print(f"gap_added_summer_{fibre}_pct = {superposed['superposition_pct'] - before:.2f}", flush=True)
    for stage in superposition.PAIRS:
        share = max(records["steering"][stage] for records in pulses.values())
        print(f"steering_{stage}_{fibre} = {share:.3f}   largest share of the pair current steered", flush=True)

    # M2 at the mean light, on a run of ones, and over the pulses
    light, current = block["m2_curve_ua"]
    bias = float(np.interp(0.5, light, current))
    ones = float(np.interp(1.0, light, current))
    lowest = min(ones, *(records["m2_ua"][0] for records in pulses.values()))
    print(f"m2_bias_{fibre}_ua = {bias:.2f}   at the mean light", flush=True)
    print(f"m2_low_{fibre}_ua = {lowest:.2f}   lowest over the ones, {ones:.2f} on a run of ones", flush=True)
    print(f"m2_low_{fibre}_share = {lowest / bias:.3f}", flush=True)

    print(f"post_one_{fibre}_pct = {abs(residuals['one_pct']):.2f}   first post-cursor left after tap"
          f" {tap} with a one as the current bit, {residuals['one_pct']:+.2f}% of the"
          f" main cursor, from the pulses", flush=True)
    print(f"post_zero_{fibre}_pct = {abs(residuals['zero_pct']):.2f}   the same with a zero as the current"
          f" bit, {residuals['zero_pct']:+.2f}%", flush=True)


def train(folder, fibre=LANE_FIBRE):
    """Codes that the logic finds on the bit-level model with this corner's parameters."""
    script = ROOT / "tb" / "train.py"
    if not script.is_file():
        raise SystemExit(f"lane: {script} is missing, so the logic cannot find the codes")
    output = folder / "codes.toml"
    output.unlink(missing_ok=True)
    print(f"lane: training the logic on the model, {fibre} fibre", flush=True)
    process = subprocess.run([sys.executable, str(script), "--params", str(folder / "params.toml"),
                              "--fibre", fibre, "--out", str(output)], cwd=ROOT)
    if process.returncode != 0 or not output.is_file():
        raise SystemExit(f"lane: the logic did not train (exit {process.returncode})")
    with open(output, "rb") as handle:
        codes = tomllib.load(handle)
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise SystemExit(f"lane: the logic's codes lack {', '.join(missing)}")
    return codes


def operating_point(setting, corner, folder, codes):
    """TIA output common modes, signal and replica, at the mean light."""
    print(f"lane: operating point at {corner}", flush=True)
    return transient.run_op(setting, codes, folder / "op")


def run_lane(setting, corner, folder, codes, settle, check, sample_delay):
    """The whole transistor deck with the given codes; returns its figures and samples."""
    figures = operating_point(setting, corner, folder, codes)
    count = settle + check + LATENCY_BITS
    print(f"lane: {count} bits of PRBS7, {(count * UI + channel.FIBRE_DELAY) * 1e9:.1f} ns of transient"
          f" at {corner}", flush=True)
    figures.update(prbs_run(setting, corner, folder, codes, settle, check, sample_delay))
    print(f"lane: {figures['read']} bits read, sent bit = read bit + {figures['shift']}", flush=True)
    return figures


def prbs_run(setting, corner, folder, codes, settle, check, sample_delay):
    """PRBS7 through the whole slice in folder/tran; returns the bit check, eyes, energy and samples."""
    count = settle + check + LATENCY_BITS
    bits = prbs.prbs7(count)
    stop = count * UI + channel.FIBRE_DELAY
    result = transient.run_prbs(setting, codes, bits, stop, folder / "tran")
    vdd = setting.vdd

    data = spice.distinct_times(result.data["lane.dat"])
    t = data["time"]

    # compare the deserialised words with the bits sent
    words = [data[f"q{bit}"] for bit in range(8)]
    received = measure.read_words(t, data["word"], words, vdd / 2)
    errors, compared, shift = measure.compare(bits, received, settle, check)

    # sample the slicer inputs at the sampling instants
    even_times = measure.crossings(t, data["clock0"], vdd / 2, "rise") + sample_delay
    odd_times = measure.crossings(t, data["clock180"], vdd / 2, "rise") + sample_delay
    start = settle * UI + channel.FIBRE_DELAY
    even_times = even_times[(even_times > start) & (even_times < t[-1])]
    odd_times = odd_times[(odd_times > start) & (odd_times < t[-1])]
    times = np.concatenate((even_times, odd_times))
    halves = np.concatenate((np.zeros(even_times.size), np.ones(odd_times.size)))
    order = np.argsort(times)
    times, halves = times[order], halves[order]
    values = np.where(halves == 0, measure.sample(t, data["even"], times),
                      measure.sample(t, data["odd"], times))
    first_bit = int(round(times[0] / UI))
    lag = measure.align(values, bits, range(first_bit - 16, first_bit + 1))
    index = np.arange(values.size) + lag
    usable = (index >= settle) & (index < bits.size)
    eyes = eye_model.half_eyes(values[usable], bits[index[usable]], halves[usable])

    # integrate the slice's supply over the compared window
    energy = measure.energy_per_bit(t, data["isupply"], vdd, start, t[-1], UI)
    energy += vdd * IREF * UI

    # keep the traces for the eye plot
    np.savez_compressed(folder / "lane.npz", t=t, even=data["even"], odd=data["odd"],
                        times=times, halves=halves, bits=bits, index=index, usable=usable,
                        ui=UI, corner=corner, fibre=codes["fibre"], pp_ua=codes["pp_ua"],
                        clock_phase_ps=codes["clock_phase_ps"])
    return dict(errors=errors, compared=compared, shift=shift, read=received.size, eyes=eyes,
                energy=energy, bits=bits, times=times, halves=halves, index=index, usable=usable,
                values=values, swing=summer_swing(t, data, start))


def summer_swing(t, data, start):
    """Lowest and highest differential summer output of each half after start, in volts."""
    window = t >= start
    return {name: (float(data[name][window].min()), float(data[name][window].max()))
            for name in ("even", "odd")}


def compare_model(lane, block, codes, curve=False):
    """Model eye on the lane's compared bits, at its sampling instants, tap and rdac code.

    With curve true the model sums the pulse cursors as light and applies the static curve,
    with the rdac code's offset from the curve's code as a shift of the light. Otherwise it
    superposes the pulses, as the bit-level model that trains the logic does.
    """
    usable = lane["usable"]
    index = lane["index"][usable]
    instants = lane["times"][usable] - index * UI
    instant = float(np.median(instants))
    if np.ptp(instants) > 5e-12:
        raise SystemExit(f"lane: the sampling instant wanders by {np.ptp(instants) * 1e12:.1f} ps")
    cursors = eye_model.cursors_at(block["t"], block["pulse_mv"], instant)
    if curve:
        shift = (block["curve_rdac"] - codes["rdac"]) * block["lsb_ua"] / codes["pp_ua"]
        values = eye_model.curve_levels(cursors, eye_model.PRE, codes["tap"], block["tap_mv"], lane["bits"], index,
                                        block["curve_light"], block["curve_mv"], shift)
    else:
        values = eye_model.levels(cursors, eye_model.PRE, codes["tap"], block["tap_mv"], lane["bits"], index)
    eyes = eye_model.half_eyes(values, lane["bits"][index], lane["halves"][usable])
    return instant, cursors, eyes


def sweep_phase(chosen_ps, offset_ps):
    """Bench phase for an offset from the chosen one, a UI later when the clock would start too early."""
    phase = chosen_ps + offset_ps
    return phase + UI * 1e12 if phase < PHASE_LEAST_PS else phase


def eye_peak(offsets, eyes):
    """Offset at which the eye height is largest, and that height."""
    offsets = np.asarray(offsets, dtype=float)
    eyes = np.asarray(eyes, dtype=float)
    if offsets.ndim != 1 or offsets.shape != eyes.shape or offsets.size == 0:
        raise ValueError("a phase sweep needs one eye height for each offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(eyes))):
        raise ValueError("a phase sweep holds a value that is not a finite number")
    if np.unique(offsets).size != offsets.size:
        raise ValueError("a phase sweep holds an offset twice")
    best = int(np.argmax(eyes))
    return float(offsets[best]), float(eyes[best])


def sweep_point(setting, corner, folder, codes, settle, check, figures, offset):
    """One transient of the phase sweep, with its eye and the model's at its sampling instant."""
    timing = figures["slicer_blocks"]
    phase = sweep_phase(codes["clock_phase_ps"], offset)
    point = dict(codes, clock_phase_ps=phase)
    name = f"phase_{'m' if offset < 0 else 'p'}{abs(offset):03.0f}"
    print(f"lane: phase {offset:+.0f} ps, bench phase {phase:.1f} ps, in {name}", flush=True)
    lane = prbs_run(setting, corner, folder / name, point, settle, check,
                     timing["sample_delay_ps"] * 1e-12)
    block = figures[codes["fibre"]]
    instant, _, model_eyes = compare_model(lane, block, point)
    worst_half, eye = measure.worst(lane["eyes"])
    _, model_eye = measure.worst(model_eyes)
    print(f"lane: phase {offset:+.0f} ps done, {lane['errors']} errors in {lane['compared']} bits,"
          f" worst eye {eye * 1e3:.2f} mV ({worst_half})", flush=True)
    return {"offset_ps": offset, "phase_ps": phase, "instant_ps": instant * 1e12, "errors": lane["errors"],
            "bits": lane["compared"], "eye_mv": eye * 1e3, "eye_even_mv": lane["eyes"]["even"] * 1e3,
            "eye_odd_mv": lane["eyes"]["odd"] * 1e3, "model_eye_mv": model_eye}


def phase_sweep(setting, corner, folder, codes, settle, check, figures):
    """The lane at bench phases around the chosen one, on the same codes and block runs."""
    table = folder / SWEEP_RECORD
    table.unlink(missing_ok=True)
    offsets = [step * PHASE_STEP_PS for step in range(-PHASE_STEPS, PHASE_STEPS + 1)]
    count = settle + check + LATENCY_BITS
    print(f"lane: phase sweep at {corner}, {len(offsets)} transients of {count} bits, {SWEEP_RUNS} at a time,"
          f" around {codes['clock_phase_ps']:.1f} ps", flush=True)
    common_modes = operating_point(setting, corner, folder, codes)

    # run every phase, then report the ones that could not run
    with ThreadPoolExecutor(SWEEP_RUNS) as pool:
        futures = {offset: pool.submit(sweep_point, setting, corner, folder, codes, settle, check, figures, offset)
                   for offset in offsets}
    points, failures = [], []
    for offset, future in futures.items():
        try:
            points.append(future.result())
        except (SystemExit, BlockError, spice.SpiceError, ValueError) as failure:
            failures.append(f"phase {offset:+.0f} ps: {failure}")
    if failures:
        raise SystemExit("lane: the phase sweep is incomplete\n" + "\n".join(failures))

    peak, peak_eye = eye_peak([point["offset_ps"] for point in points], [point["eye_mv"] for point in points])
    within = abs(peak) <= PHASE_PEAK_PS
    print(f"lane: phase sweep on the {codes['fibre']} fibre, {count} bits a phase, {settle} settling")
    print("lane: offset (ps)  bench phase (ps)  instant (ps)  errors  bits  eye (mV)  even  odd  model (mV)")
    for point in points:
        print(f"lane: {point['offset_ps']:+6.0f} {point['phase_ps']:8.1f} {point['instant_ps']:8.1f}"
              f" {point['errors']:4d} {point['bits']:4d} {point['eye_mv']:8.2f} {point['eye_even_mv']:8.2f}"
              f" {point['eye_odd_mv']:8.2f} {point['model_eye_mv']:8.2f}")
    print(f"lane: the eye height peaks at {peak:+.0f} ps from the chosen phase, "
          + ("within" if within else "outside") + f" {PHASE_PEAK_PS:.0f} ps")

    # write the table for model/plot_phase.py
    columns = list(points[0])
    rows = [",".join(columns)] + [",".join(f"{point[name]:g}" for name in columns) for point in points]
    table.write_text(f"# Phase sweep written by bench/lane.py: corner {corner}, fibre {codes['fibre']},"
                     f" chosen phase {codes['clock_phase_ps']:.2f} ps\n" + "\n".join(rows) + "\n")

    for point in points:
        name = f"{'m' if point['offset_ps'] < 0 else 'p'}{abs(point['offset_ps']):03.0f}"
        print(f"phase_{name}_errors = {point['errors']}")
        print(f"phase_{name}_bits = {point['bits']}")
        print(f"phase_{name}_eye_mv = {point['eye_mv']:.2f}")
        print(f"phase_{name}_model_eye_mv = {point['model_eye_mv']:.2f}")
    print(f"phase_peak_offset_ps = {peak:.1f}")
    print(f"phase_peak_eye_mv = {peak_eye:.2f}")
    print(f"phase_peak_within = {int(within)}   1 when the peak lies within {PHASE_PEAK_PS:.0f} ps of the chosen phase")
    print(f"clock_phase_ps = {codes['clock_phase_ps']:.1f}")
    print(f"sample_delay_ps = {figures['slicer_blocks']['sample_delay_ps']:.1f}")
    print(f"tia_out_cm_v = {common_modes['tia_out']:.4f}")
    print(f"replica_out_cm_v = {common_modes['rep_out']:.4f}")
    for name in CODE_NAMES:
        print(f"code_{name} = {codes[name]}")
    return 0


def print_cpu(folder, stage):
    """CPU seconds of the ngspice runs made in this folder."""
    seconds = [float(path.read_text()) for path in folder.rglob(spice.CPU_NAME)]
    print(f"lane: {stage} took {sum(seconds):.0f} CPU seconds in {len(seconds)} ngspice runs", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=("model", "lane"), required=True)
    parser.add_argument("--settle", type=int, default=40, help="settling bits")
    parser.add_argument("--check", type=int, default=128, help="compared bits")
    parser.add_argument("--lane", default=os.environ.get("SUMLUX_LANE") or "long",
                        help="long (default), short or phase; SUMLUX_LANE sets the default")
    parser.add_argument("--pp", type=float, default=float(os.environ.get("SUMLUX_PP") or MODES["long"]["pp_ua"]),
                        help="long fibre's light in uA pp, 50 to 400; SUMLUX_PP sets the default")
    args = parser.parse_args()
    if not 50.0 <= args.pp <= 400.0:
        raise SystemExit(f"lane: {args.pp:g} uA pp lies outside 50 to 400 uA pp")
    if args.pp != MODES["long"]["pp_ua"]:
        print(f"lane: the long fibre at {args.pp:g} uA pp (SUMLUX_PP or --pp)", flush=True)
        MODES["long"]["pp_ua"] = args.pp
    if args.lane not in LANES:
        raise SystemExit(f"lane: lane {args.lane!r} is not one of {', '.join(LANES)}")
    if args.stage == "model" and args.lane != "long":
        raise SystemExit(f"lane: the model stage runs no lane, so lane {args.lane!r} cannot apply")
    if args.lane != "long":
        print(f"lane: running the {args.lane} lane (SUMLUX_LANE or --lane)", flush=True)

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SystemExit(f"lane: {path} not found")

    # drop the records of an earlier run before anything can fail
    for name in (*LANE_RECORDS.values(), SWEEP_RECORD):
        (folder / name).unlink(missing_ok=True)

    setting = spice.Setting(header, netlist, vdd)
    figures, sections, estimates = run_model(setting, corner, folder, args.stage == "lane")
    print_cpu(folder, "block runs")
    if args.stage == "model":
        return 0

    # codes from the logic, phase from the model's eye centre less the sample delay
    fibre = "short" if args.lane == "short" else LANE_FIBRE
    codes = train(folder, fibre)
    timing = figures["slicer_blocks"]
    sample_delay = timing["sample_delay_ps"] * 1e-12
    for name in ("ctle", "gain", "divide", "load"):
        if codes[name] != sections[fibre][name]:
            raise SystemExit(f"lane: the logic chose {name} code {codes[name]} for the {fibre} fibre,"
                             f" not the mode's {sections[fibre][name]}")
    codes.update(fibre=fibre, pp_ua=MODES[fibre]["pp_ua"],
                 clock_phase_ps=sections[fibre]["phase_ps"])
    print("lane: codes " + ", ".join(f"{name} {codes[name]}" for name in CODE_NAMES)
          + f", clock phase {codes['clock_phase_ps']:.0f} ps", flush=True)
    if args.lane == "phase":
        return phase_sweep(setting, corner, folder, codes, args.settle, args.check, figures)
    lane = run_lane(setting, corner, folder, codes, args.settle, args.check, sample_delay)
    if args.lane == "short":
        swing = lane["swing"]
        print("lane: summer output over the compared bits, differential, "
              + ", ".join(f"{half} {low * 1e3:.1f} to {high * 1e3:.1f} mV" for half, (low, high) in swing.items()),
              flush=True)

    # model eye against the transistors' on the same bits
    block = figures[fibre]
    instant, cursors, model_eyes = compare_model(lane, block, codes)
    if abs(instant - estimates[fibre].instant) > 10e-12:
        raise SystemExit(f"lane: sampled {instant * 1e12:.1f} ps after the bit start, not at the model's"
                         f" eye centre of {estimates[fibre].instant * 1e12:.1f} ps")
    worst_half, eye = measure.worst(lane["eyes"])
    _, model_eye = measure.worst(model_eyes)
    error = eye_model.eye_error_pct(model_eye, eye * 1e3)
    _, curve_eye = measure.worst(compare_model(lane, block, codes, curve=True)[2])
    curve_error = eye_model.eye_error_pct(curve_eye, eye * 1e3)
    print(f"lane: sampled {instant * 1e12:.1f} ps after the bit start, model cursors "
          + " ".join(f"{value:.1f}" for value in cursors) + " mV", flush=True)

    print(f"lane: worst eye on the {worst_half} half, {lane['compared']} bits compared after {args.settle}")
    usable = lane["usable"]
    post = measure.post_by_current_bit(lane["values"][usable] * 1e3, lane["bits"], lane["index"][usable])
    lines = [
        f"pp_ua = {codes['pp_ua']:g}",
        f"errors = {lane['errors']}",
        f"bits = {lane['compared']}",
        f"energy_pj = {lane['energy'] * 1e12:.3f}",
        f"eye_height_mv = {eye * 1e3:.2f}",
        f"eye_even_mv = {lane['eyes']['even'] * 1e3:.2f}",
        f"eye_odd_mv = {lane['eyes']['odd'] * 1e3:.2f}",
        f"model_eye_mv = {model_eye:.2f}   noise-free model eye on the same bits, tap, rdac and instant,"
        f" pulses superposed as the bit-level model does",
        f"eye_error_pct = {error:.2f}",
        f"model_eye_curve_mv = {curve_eye:.2f}   the same with the cursors summed as light through the static curve",
        f"eye_error_curve_pct = {curve_error:.2f}",
        f"post_one_pct = {abs(post['post_one_mv']) / post['main_mv'] * 100:.2f}   first post-cursor left after"
        f" the tap with a one as the current bit, {post['post_one_mv']:.1f} mV, fitted on the compared samples"
        f" against a main cursor of {post['main_mv']:.1f} mV",
        f"post_zero_pct = {abs(post['post_zero_mv']) / post['main_mv'] * 100:.2f}   the same with a zero,"
        f" {post['post_zero_mv']:.1f} mV",
        f"tap_mv = {block['tap_mv']:.4f}   tap step per code at DC, as the model uses it",
        f"tap_pulse_mv = {figures['tap_pulse_mv']:.4f}   tap step per code at the sampling instant",
        f"tap_loop_ps = {timing['tap_loop_ps']:.1f}",
        f"sample_delay_ps = {timing['sample_delay_ps']:.1f}",
        f"tia_out_cm_v = {lane['tia_out']:.4f}",
        f"replica_out_cm_v = {lane['rep_out']:.4f}",
    ]
    lines += [f"code_{name} = {codes[name]}" for name in CODE_NAMES]
    lines.append(f"clock_phase_ps = {codes['clock_phase_ps']:.1f}")
    print("\n".join(lines))

    # Record the lane's figures last, so that the file exists only after a whole run. The sign-off
    # command exits non-zero on a missed row as well as on a failed run, so the make targets tell
    # the two apart by this file.
    (folder / LANE_RECORDS[fibre]).write_text(f"# {fibre.capitalize()}-fibre lane at {corner}, written by"
                                              f" bench/lane.py\n" + "\n".join(lines) + "\n")
    print_cpu(folder, "the whole bench")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, spice.SpiceError, ValueError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
