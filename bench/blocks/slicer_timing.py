# Slicer timing block runs
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import spice
from bench.blocks.slice import BlockError, run_file
from model.measure import crossings

THRESHOLD_DECK = "bench/slicer_threshold.sp"
SAMPLING_DECK = "bench/slicer_sampling.sp"
TIMING_DECK = "bench/slicer_timing.sp"

TAP_CODE = 44
KICK_CODE = 64
KICK_RECORDS = ("kick_near.dat", "kick_far.dat")
LSB_CODE = 64
SLICER_MV = 5.0
DECISION_V = 0.1

# Search the sampling points over 400 ps from the second bench clock edge in 10 halvings. The
# window keeps the 0.39 ps cells of a search from 300 ps before the edge to 500 ps after it in 11,
# and the figures at the second edge agree with those at the third within 0.01 ps.
SEARCH_WINDOW = 400e-12
SEARCH_STEPS = 10

# Search the threshold at the summer input with +64 between 0 and 0.15 V and -64 between -0.15 V
# and 0, in 9 halvings. These keep the 0.29 mV cells of a search over +-0.3 V in 11 halvings, whose
# first two always ended there. The threshold search and the kicks stay on the third clock edge,
# because at the second the thresholds still sat 1.6 to 3 mV away.
THRESHOLD_REACH = 0.15
THRESHOLD_STEPS = 9

# Threshold common mode and +64 threshold of the typical corner behind the example run files
EXAMPLE_CM = 0.883729
EXAMPLE_THR_POS_MV = 112.342

TIMING_FIGURES = (
    "summer_cm_mv", "summer_gain", "tap_loop_rise_ps", "tap_loop_fall_ps", "tap_step_mv",
    "clk_to_q_rise_ps", "clk_to_q_fall_ps", "slicer_input_mv", "clkbuf_delay_ps",
    "slicer_ua", "clkbuf_ua", "summer_ua",
    "kick_small_mv", "kick_small_peak_mv", "kick_small_lead_ps", "kick_small_decision_ps",
    "kick_dlev_peak_mv", "kick_dlev_lead_ps", "kick_dlev_decision_ps",
    "kick_dlev_input_mv", "kick_dlev_late_mv", "kick_dlev_late_decision_ps", "kick_far_mv")
SAMPLING_FIGURES = ("sample_delay_ps", "aperture_ps", "pin_to_sample_ps", "weight10_ps", "weight90_ps")


def threshold_text(title, code=LSB_CODE):
    """Run file of the threshold search of d0 at +code and d1 at -code."""
    # Give each companion slicer the same code, so that neither decides early and kicks the other.
    return run_file(title, [
        ("code_d0", code), ("code_e0", code), ("code_d1", -code), ("code_e1", -code), ("code_tap", 0),
        ("search_reach_mv", round(THRESHOLD_REACH * 1e3)), ("search_steps", THRESHOLD_STEPS)])


def sampling_text(title, cm):
    """Run file of the sampling instant and aperture search at the input common mode cm in V."""
    return run_file(title, [("input_cm", cm), ("search_window", SEARCH_WINDOW), ("search_steps", SEARCH_STEPS)])


def timing_text(title, dlev_level):
    """Run file of the tap loop and kickback run, dlev_level in V at the slicer pins."""
    return run_file(title, [
        ("code_d0", 0), ("code_e0", KICK_CODE), ("code_d1", 0), ("code_e1", KICK_CODE),
        ("code_far", -KICK_CODE), ("code_tap", TAP_CODE),
        ("level_small", SLICER_MV * 1e-3), ("level_dlev", dlev_level), ("decision_v", DECISION_V)])


def error_kick(near, far, half):
    """Largest change of the data slicer's input that the error decision near dlev makes, in mV.

    near and far are records of the same input with the error slicer near and far from its
    threshold. The change counts from the third clock edge to the data slicer's decision in near.
    """
    near = spice.distinct_times(near, ("indiff", "split", "clock"))
    far = spice.distinct_times(far, ("indiff", "split", "clock"))
    t, t_far = near["time"], far["time"]
    edges = crossings(t, near["clock"], half, "rise")
    if edges.size < 3:
        raise BlockError("the kick record holds fewer than three clock edges")
    edge = edges[2]
    after = (t > edge) & (near["split"] >= DECISION_V)
    if not after.any():
        raise BlockError("the data slicer did not decide in the kick record")
    decide = t[np.argmax(after)]
    window = (t >= edge) & (t <= decide)
    base = np.interp(edge, t_far, far["indiff"]) - np.interp(edge, t, near["indiff"])
    change = near["indiff"][window] - np.interp(t[window], t_far, far["indiff"]) + base
    if not np.all(np.isfinite(change)):
        raise BlockError("the kick records hold a value that is not a finite number")
    return float(np.max(np.abs(change)) * 1e3)


def figure(result, name):
    value = result.measure(name)
    if value != value:
        raise BlockError(f"{name} is not a number in {result.folder}")
    return value


def measure(setting, folder, loop=True) -> dict:
    """Tap loop, aperture, sampling delay, threshold LSB and kickback at one corner.

    With loop false the tap loop and kickback run, which the model does not use, is left out.
    """
    folder = Path(folder)
    title = "Slicer {} run, written by bench.blocks.slicer_timing.measure()"

    # find the threshold LSB from codes +-64
    print("slicer_blocks: threshold search", flush=True)
    result = spice.run_deck(THRESHOLD_DECK, setting, folder / "threshold",
                            threshold_text(title.format("threshold")))
    for name in ("thr_input_e", "thr_input_o"):
        if not 0.02 * THRESHOLD_REACH < abs(figure(result, name)) < 0.98 * THRESHOLD_REACH:
            raise BlockError(f"the threshold search ended at an edge of its 0 to {THRESHOLD_REACH} V reach")
    thr_pos = figure(result, "thr_pos_mv")
    thr_neg = figure(result, "thr_neg_mv")
    cm = figure(result, "thr_cm_mv") * 1e-3
    lsb = (thr_pos - thr_neg) / (2 * LSB_CODE)
    if not thr_pos > thr_neg:
        raise BlockError(f"threshold at +{LSB_CODE} ({thr_pos:.1f} mV) is not above -{LSB_CODE} ({thr_neg:.1f} mV)")

    # run the tap loop and kickback cases beside the sampling instant and aperture, which is
    # found at the summer's output level
    print("slicer_blocks: " + ("tap loop and kickback, " if loop else "") + "sampling instant and aperture",
          flush=True)
    level = (thr_pos + SLICER_MV) * 1e-3
    with ThreadPoolExecutor(max_workers=2) as pool:
        sampling = pool.submit(spice.run_deck, SAMPLING_DECK, setting, folder / "sampling",
                               sampling_text(title.format("sampling"), cm))
        timing = pool.submit(spice.run_deck, TIMING_DECK, setting, folder / "timing",
                             timing_text(title.format("timing"), level), KICK_RECORDS) if loop else None
        sampled = sampling.result()
        result = timing.result() if loop else None

    figures = {}
    if loop:
        figures = {name: figure(result, name) for name in TIMING_FIGURES}
        figures["kick_dlev_total_mv"] = figure(result, "kick_dlev_mv")
        figures["kick_dlev_mv"] = error_kick(*(result.data[name] for name in KICK_RECORDS), setting.vdd / 2)
        if abs(figures["tap_step_mv"]) < 20:
            raise BlockError(f"the tap stepped by only {figures['tap_step_mv']:.1f} mV")
        figures["tap_loop_ps"] = max(figures["tap_loop_rise_ps"], figures["tap_loop_fall_ps"])
        figures["kick_lead_ps"] = figures["kick_dlev_lead_ps"]
    for name in SAMPLING_FIGURES:
        figures[name] = figure(sampled, name)
    for name in ("search_a_ps", "search_b_ps", "search_c_ps"):
        if not 0.01 * SEARCH_WINDOW < figure(sampled, name) * 1e-12 < 0.99 * SEARCH_WINDOW:
            raise BlockError(f"the sampling search ended at an edge of its {SEARCH_WINDOW * 1e12:.0f} ps window")
    if not figures["aperture_ps"] > 0:
        raise BlockError(f"aperture of {figures['aperture_ps']:.1f} ps is not positive")

    figures.update(thr_lsb_mv=lsb, thr_pos_mv=thr_pos, thr_neg_mv=thr_neg, thr_cm_mv=cm * 1e3)
    return figures


def example():
    """Run files of the slicer timing decks at the typical corner's figures."""
    title = "Slicer {} run at typical, written by bench.blocks.slicer_timing.example()"
    return {
        "bench/runs/slicer_threshold.inc": threshold_text(title.format("threshold")),
        "bench/runs/slicer_sampling.inc": sampling_text(title.format("sampling"), EXAMPLE_CM),
        "bench/runs/slicer_timing.inc": timing_text(title.format("timing"), (EXAMPLE_THR_POS_MV + SLICER_MV) * 1e-3),
    }
