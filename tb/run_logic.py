#!/usr/bin/env python3
# Logic bench on the bit-level model
import argparse
import os
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.bitlevel import SLICERS, BitLevel  # noqa: E402
from model.crossing import search  # noqa: E402
from tb import trace, train  # noqa: E402

CORNERS = ("typical", "slow", "fast")
STATE_READY = trace.STATES.index("READY")
CHECK_BITS = 127 * 400
WINDOW = 1016
DITHER_CODES = 2
DLEV_RAIL = 127
THRESHOLD_RAIL = 127
TRACE_STEP = 32

# Sign-sign LMS settles anywhere in the gap between ISI clusters of the ones,
# which with a large pre-cursor spans a few codes either side of the cancelling
# tap. The tap is judged by what it leaves of the first post-cursor instead.
RESIDUAL_FRACTION = 0.1

# Codes of a channel mode that MODE applies, each with its pin
MODE_PINS = {"ctle": "ctle", "gain": "sgain", "load": "load", "divide": "divide"}

# Codes from a rail of rdac to the eye centre in the cases either side of it
RAIL_CODES = 4

# Large first post-cursor for the rdac centring case, kept within reach of the tap
POSTCURSOR_RATIO = 0.8
POSTCURSOR_TAP_CODES = 50


def postcursor_cursors(section):
    """The fibre's cursors with the first post-cursor at 0.8 of the main, scaled so the tap can cancel it."""
    cursors = list(section["cursors_mv"])
    main = section["main"]
    if main + 1 == len(cursors):
        cursors.append(0.0)
    reach = POSTCURSOR_TAP_CODES * 2.0 * section["tap_mv"] / POSTCURSOR_RATIO
    scale = min(1.0, reach / cursors[main])
    cursors = [value * scale for value in cursors]
    cursors[main + 1] = POSTCURSOR_RATIO * cursors[main]
    return cursors


def case_model(params, fibre, case):
    return BitLevel(params, fibre, seed=case.get("seed", 1) + 1000,
                    offset_ua=case.get("offset_ua", 0.0),
                    slicer_offsets_mv=case.get("slicer_offsets_mv"),
                    lsb_ua=case.get("lsb_ua"),
                    cursors_mv=case.get("cursors_mv"), main=case.get("main"))


def model_errors(params, fibre, case, result):
    """Bit errors of the model over a longer run with the trained codes."""
    model = case_model(params, fibre, case)
    thresholds = (result["thr_d0"], result["thr_e0"], result["thr_d1"], result["thr_e1"])
    data, _, _ = model.decide(CHECK_BITS, result["rdac"], result["tap"], False, thresholds)
    sent = model.sent_bits(0, CHECK_BITS)
    return int(np.count_nonzero(data[16:] != sent[16:])), CHECK_BITS - 16


def centre_code(params, fibre, case, result):
    """rdac code that puts d0's threshold at the centre of the eye after the DFE."""
    model = case_model(params, fibre, case)
    parameters = model.parameters
    previous = np.roll(model.sent, 1)
    inputs = model.isi - result["tap"] * parameters["tap_mv"] * (2.0 * previous - 1.0)
    centre = 0.5 * (inputs[model.sent == 1].min() + inputs[model.sent == 0].max())
    needed = result["thr_d0"] * parameters["thr_mv"] + model.offsets[0] - centre
    return (parameters["zero_ua"] + model.offset_ua - needed / parameters["gain_mv_per_ua"]) / parameters["lsb_ua"]


def check_residual(result, params, fibre, case, misses):
    """The first post-cursor that the trained tap leaves, against a tenth of the main cursor."""
    model = case_model(params, fibre, case)
    cursors = model.parameters["cursors_mv"]
    main = model.parameters["main"]
    residual = cursors[main + 1] - 2.0 * result["tap"] * model.parameters["tap_mv"]
    if abs(residual) > RESIDUAL_FRACTION * cursors[main]:
        misses.append(f"tap {result['tap']} leaves {residual:+.1f} mV of the first post-cursor "
                      f"(main cursor {cursors[main]:.1f} mV)")
    return f"tap leaves {residual:+.1f} mV of the first post-cursor"


def quiet(params):
    """The same corner with every noise set to zero."""
    silent = dict(params)
    for fibre in ("long", "short"):
        silent[fibre] = dict(params[fibre], frontend_noise_mv=0.0, slicer_noise_mv=0.0)
    return silent


def reference_search(params, fibre, case, thr_d0, tap=0):
    """The reference offset loop run on rdac at d0 of the model with the tap given, its rail probe included."""
    def ones(rdac, threshold):
        model = case_model(params, fibre, case)
        data, _, _ = model.decide(2 * WINDOW, rdac, tap, False, (threshold, 0, thr_d0, 0))
        return int(data[0::2].sum())
    return search(lambda code: ones(code, thr_d0), WINDOW, lambda rail, code: ones(rail, code - 128), thr_d0 + 128)


def reference_trim(params, fibre, case, name):
    """The reference offset loop run on one slicer of the model, its input shorted."""
    index = SLICERS.index(name)

    def count(code):
        model = case_model(params, fibre, case)
        thresholds = [0, 0, 0, 0]
        thresholds[index] = code - 128
        data, error, _ = model.decide(2 * WINDOW, 128, 0, True, tuple(thresholds))
        decisions = data if name.startswith("d") else error
        return int(decisions[index // 2::2].sum())
    return search(count, WINDOW)


def clipping_offset(params, lsb_ua):
    """Smallest offset, in 4 uA steps, that puts the short fibre's 3/16 crossing past the rail.

    The search is noiseless, so the offset adds 8 uA and four sigma of the slicer input's noise,
    in uA of photocurrent, to keep the noisy crossing past the rail too.
    """
    section = params["short"]
    sigma_mv = (section["frontend_noise_mv"] ** 2 + section["slicer_noise_mv"] ** 2) ** 0.5
    margin = 8.0 + 4.0 * sigma_mv / section["gain_mv_per_ua"]
    for offset in range(0, 304, 4):
        found = reference_search(quiet(params), "short", {"lsb_ua": lsb_ua, "offset_ua": float(offset)}, 0)
        if found.lower == 256 and found.upper < 256:
            return offset + margin
    return None


def centring_offset(params, fibre, code):
    """Offset, in uA of photocurrent, that puts the eye centre at rdac code `code`, which may lie past a rail.

    The centre is the one after the DFE with the mode's starting tap and d0 trimmed to
    the nearest code, and it moves by one rdac code for each LSB of offset.
    """
    model = case_model(params, fibre, {})
    section = model.parameters
    trim = round(-model.offsets[0] / section["thr_mv"])
    centre = centre_code(params, fibre, {}, {"tap": section["tap_start"], "thr_d0": trim})
    return (code - centre) * section["lsb_ua"]


def front_end(codes):
    return f"sgain {codes['gain']}, load {codes['load']}, divide {codes['divide']}"


def summary(result):
    saturated = ", error threshold saturated" if result["threshold_saturated"] else ""
    if result["state"] == "FAULT":
        dac = f", {result['fault_dac']}" if result["fault_step"].startswith("CAL_") else ""
        return f"FAULT at {result['fault_step']} ({result['fault_reason']}{dac}), {front_end(result)}{saturated}"
    return (f"READY: rdac {result['rdac']}, {front_end(result)}, tap {result['tap']}, dlev {result['dlev']}, "
            f"thr {result['thr_d0']} {result['thr_e0']} {result['thr_d1']} {result['thr_e1']}, "
            f"PRBS errors {result['prbs_errors']}{saturated}")


def final_mode(params, fibre, case):
    """The channel mode that the last bring-up of a case runs on."""
    if case.get("switch_to"):
        return dict(params[case["switch_to"]], **case.get("rewrite_mode", {}))
    return dict(params[fibre], **case.get("mode", {}))


def check_mode_pins(result, params, fibre, case, misses):
    """The mode's CTLE, gain, load and divide codes on the pins from the end of MODE, and in CODES."""
    mode = final_mode(params, fibre, case)
    applied = result["mode_pins"]
    if applied is None:
        misses.append("the last bring-up never left MODE, so the applied codes were not seen")
        return
    for key, pin in MODE_PINS.items():
        if applied[pin] != mode[key]:
            misses.append(f"{pin} {applied[pin]} after MODE, the mode gives {mode[key]}")
        if result[key] != mode[key]:
            misses.append(f"CODES reads {key} {result[key]}, the mode gives {mode[key]}")
    moved = result["mode_pins_moved"]
    if moved:
        pins = ", ".join(f"{pin} {moved[pin]}" for pin in MODE_PINS.values())
        misses.append(f"the mode's pins moved to {pins} at cycle {moved['cycle']} in {moved['state']}")


def check_saturation_bit(result, misses):
    """The STATUS bit against the bench's own watch of trim plus dlev from ADAPT on."""
    if result["threshold_saturated"] != result["saturation_seen"]:
        seen = "saw" if result["saturation_seen"] else "did not see"
        misses.append(f"STATUS saturation bit {int(result['threshold_saturated'])}, while the bench {seen} "
                      f"trim plus dlev beyond the 8-bit range from ADAPT on")


def expect_ready(result, misses):
    if result["state"] != "READY":
        misses.append(f"ended in FAULT at {result['fault_step']} ({result['fault_reason']})")
        return False
    flagged = [name for name, value in result["flags"].items() if value]
    if flagged:
        misses.append(f"flagged {', '.join(flagged)}")
    if result["prbs_errors"]:
        misses.append(f"{result['prbs_errors']} PRBS errors in CHECK")
    return True


def trims_near(result, params, fibre, case, names, misses):
    """Each trim must end within one code of minus its slicer's offset."""
    model = case_model(params, fibre, case)
    order = {"d0": 0, "e0": 1, "d1": 2, "e1": 3}
    notes = []
    for name in names:
        expected = -model.offsets[order[name]] / model.parameters["thr_mv"] + 0.0
        trimmed = result["trims"][name] - 128
        notes.append(f"{name} {trimmed} for {expected:+.2f}")
        if abs(trimmed - expected) > 1.0:
            misses.append(f"trim {name} at {trimmed}, expected {expected:+.2f} within 1 code")
    return ", ".join(notes)


def ones_level(params, fibre, case, result):
    """Median of the ones above d0's threshold, in threshold codes, with the trained codes."""
    model = case_model(params, fibre, case)
    thresholds = (result["thr_d0"], result["thr_e0"], result["thr_d1"], result["thr_e1"])
    _, _, inputs = model.decide(CHECK_BITS, result["rdac"], result["tap"], False, thresholds)
    sent = model.sent_bits(0, CHECK_BITS)
    level = np.median(inputs[sent == 1]) - model.offsets[0]
    return level / model.parameters["thr_mv"] - result["thr_d0"]


def run_case(name, corner, params, fibre, check, case):
    """Train once and judge; runs in a worker process."""
    start = time.time()
    result = train.train(params, fibre, label=f"{name} at {corner}", **case)
    misses = list(result["pin_mismatches"])
    check_mode_pins(result, params, fibre, case, misses)
    check_saturation_bit(result, misses)
    note = check(result, params, fibre, case, misses)
    return {
        "name": name, "corner": corner, "misses": misses,
        "summary": summary(result) + (f"; {note}" if note else ""),
        "seconds": time.time() - start,
    }


# Checks of the cases

def check_trained(result, params, fibre, case, misses):
    if not expect_ready(result, misses):
        return ""
    errors, bits = model_errors(params, fibre, case, result)
    if errors:
        misses.append(f"{errors} model errors in {bits} bits after training")
    spread = result["adapt_spread"]
    for name in ("tap", "dlev"):
        if spread[name] > DITHER_CODES:
            misses.append(f"{name} dithers over {spread[name]} codes at the end of adaptation")
    residual = check_residual(result, params, fibre, case, misses)
    note = f"model errors {errors} in {bits} bits, tap and dlev dither {spread['tap']} and {spread['dlev']}, {residual}"
    if case.get("trace"):
        note += "; " + check_trace(result, misses)

    # Say so when dlev sits on its rail. The tap votes then carry an error sign only
    # while some voted ones lie below the error threshold, so the dither and the
    # residual may reflect the mode's starting tap rather than an adapted one.
    if result["dlev"] == DLEV_RAIL:
        start = dict(params[fibre], **case.get("mode", {}))["tap_start"]
        level = ones_level(params, fibre, case, result)
        note += (f"; dlev on its {DLEV_RAIL} rail with the ones {level:.0f} codes above d0's threshold, "
                 f"so the LMS saw little or no error sign: tap {result['tap']} from a starting value of {start}")
    return note


def check_trace(result, misses):
    """The recorded trace must end in READY on the codes read back."""
    try:
        columns = trace.check(result["trace"])
    except ValueError as failure:
        misses.append(f"trace unusable: {failure}")
        return "no trace"
    last = {name: values[-1] for name, values in columns.items()}
    expected = {"state": STATE_READY, "rdac": result["rdac"], "tap": result["tap"], "dlev": result["dlev"],
                **{name: code for name, code in result["trims"].items()}}
    for name, value in expected.items():
        if last[name] != value:
            misses.append(f"trace ends with {name} {last[name]}, read back {value}")
    return f"trace of {len(columns['cycle'])} rows every {result['trace']['step']} cycles"


def check_switch(result, params, fibre, case, misses):
    """Trained on one mode, then retrained after a register write changed the selected mode."""
    before = result["before"]
    other = case["switch_to"]
    if before["state"] != case.get("switch_at", "READY"):
        misses.append(f"ended in {before['state']} before the switch")
        return ""
    if before["state"] == "READY":
        for key, pin in MODE_PINS.items():
            if before[pin] != params[fibre][key]:
                misses.append(f"{pin} {before[pin]} on the {fibre} fibre, mode gives {params[fibre][key]}")
        if before["prbs_errors"]:
            misses.append(f"{before['prbs_errors']} PRBS errors on the {fibre} fibre")
    if case.get("clear_run") and before["stopped_state"] != "RESET":
        misses.append(f"{before['stopped_state']} after run was cleared")
    if case.get("rewrite_mode") and before["unselected_state"] != before["state"]:
        misses.append(f"{before['unselected_state']} after the other mode register was written")
    if before["restart_state"] != "SETTLE":
        misses.append(f"{before['restart_state']} after the mode changed, expected SETTLE")
        return f"{before['state']} on the {fibre} fibre, then {before['restart_state']} after the write"
    if any(step["state"] == "RESET" for step in result["steps"]):
        misses.append("passed through RESET while retraining")

    note = (check_short if other == "short" else check_trained)(result, params, other, case, misses)
    trims = trims_near(result, params, other, case, ("d0", "d1", "e0", "e1"), misses)
    section = dict(params[other], **case.get("rewrite_mode", {}))
    for key, pin in MODE_PINS.items():
        if result[key] != section[key]:
            misses.append(f"{pin} {result[key]} after the switch, the {other} mode gives {section[key]}")
    start = result["adapt_start"]
    if start is None or (start["tap"], start["dlev"]) != (section["tap_start"], section["dlev_start"]):
        misses.append(f"ADAPT started from {start}, the {other} mode gives tap {section['tap_start']} "
                      f"and dlev {section['dlev_start']}")
    first = f"{before['state']} on the {fibre} fibre at cycle {before['cycles']}"
    if before["state"] == "READY":
        first += (f" (CTLE {before['ctle']}, sgain {before['sgain']}, load {before['load']}, "
                  f"divide {before['divide']}, rdac {before['rdac']}, tap {before['tap']}, dlev {before['dlev']})")
    if case.get("clear_run"):
        first += f", run cleared to {before['stopped_state']}"
    if case.get("rewrite_mode"):
        first += f", {before['unselected_state']} after the other mode register was written"
    return (f"{first}, then {before['restart_state']}; CTLE {result['ctle']}, {front_end(result)}, "
            f"ADAPT from tap {start['tap'] if start else None} and dlev {start['dlev'] if start else None}, "
            f"trims {trims}; {note}")


def check_short(result, params, fibre, case, misses):
    note = check_trained(result, params, fibre, case, misses)
    if result["clipped"]["rdac"]:
        misses.append("an rdac crossing lies beyond a rail")
    return note


def check_short_headroom(result, params, fibre, case, misses):
    note = check_trained(result, params, fibre, case, misses)
    return note + (", one rdac crossing taken at a rail" if result["clipped"]["rdac"] else "")


def check_clipped(result, params, fibre, case, misses):
    note = check_trained(result, params, fibre, case, misses)
    if not result["clipped"]["rdac"]:
        misses.append("no rdac crossing reached the rail")
    return note + f", offset {case['offset_ua']:+.0f} uA"


def check_reference(result, params, fibre, case, misses):
    if not expect_ready(result, misses):
        return ""
    found = reference_search(params, fibre, case, result["thr_d0"], result["recentre_tap"])
    if result["rdac"] != found.code:
        misses.append(f"rdac {result['rdac']} where the reference search with tap {result['recentre_tap']} "
                      f"gives {found.code}")
    # the corner's own slicer offset stays in the model, so each trim is held to the reference
    trims = []
    for name, trim in result["trims"].items():
        expected = reference_trim(params, fibre, case, name).code
        trims.append(f"{name} {trim - 128}")
        if trim != expected:
            misses.append(f"trim {name} at {trim - 128} where the reference search gives {expected - 128}")
    return (f"reference crossings with tap {result['recentre_tap']} at {found.upper} and {found.lower}, "
            f"code {found.code}; trims {', '.join(trims)}")


def expect_range_fault(result, misses, steps):
    """FAULT with RANGE and rdac flagged, in one of the steps given."""
    if result["state"] != "FAULT" or not result["flags"]["rdac"]:
        misses.append("ended unflagged")
    elif result["fault_step"] not in steps or result["fault_reason"] != "RANGE":
        misses.append(f"fault named {result['fault_step']} ({result['fault_reason']})")


def check_out_of_range(result, params, fibre, case, misses):
    expect_range_fault(result, misses, ("CAL_REPLICA",))
    return ""


def reference_rail(result, params, fibre, case, misses):
    """The reference search without noise at tap zero, as CAL_REPLICA runs, must flag rdac as the logic did."""
    found = reference_search(quiet(params), fibre, case, result["trims"]["d0"] - 128)
    if found.flagged != result["flags"]["rdac"]:
        misses.append(f"the reference search at tap zero {'flags' if found.flagged else 'does not flag'} rdac")
    return (f"eye centre at rdac {case['centre']}, offset {case['offset_ua']:+.1f} uA, reference crossings at tap zero "
            f"{found.upper} and {found.lower}, {'flagged' if found.flagged else 'unflagged'}")


def check_centre_beyond_rail(result, params, fibre, case, misses):
    """An eye centre past a rail of rdac must end in FAULT with RANGE and rdac flagged."""
    expect_range_fault(result, misses, ("CAL_REPLICA", "RECENTRE"))
    return reference_rail(result, params, fibre, case, misses)


def check_centre_inside_rail(result, params, fibre, case, misses):
    """An eye centre just inside a rail, with one crossing past it, must train unflagged."""
    note = check_trained(result, params, fibre, case, misses)
    if not result["clipped"]["rdac"]:
        misses.append("no rdac crossing reached the rail")
    return note + "; " + reference_rail(result, params, fibre, case, misses)


def check_slicer_offsets(result, params, fibre, case, misses):
    expect_ready(result, misses)
    return trims_near(result, params, fibre, case, ("d0", "d1", "e0", "e1"), misses)


def check_dlev_hold(result, params, fibre, case, misses):
    expect_ready(result, misses)
    note = trims_near(result, params, fibre, case, ("e0", "e1"), misses)
    start = result["adapt_start"]
    if start is None or start["dlev"] != case["mode"]["dlev_start"]:
        misses.append(f"ADAPT started at dlev {None if start is None else start['dlev']}")
    return note + (f", ADAPT from dlev {start['dlev']}" if start else "")


def error_reach(result):
    """Highest dlev that each error slicer follows before its threshold saturates."""
    return {name: min(DLEV_RAIL, THRESHOLD_RAIL - (result["trims"][name] - 128)) for name in ("e0", "e1")}


def check_error_reach(result, params, fibre, case, misses):
    expect_ready(result, misses)
    note = trims_near(result, params, fibre, case, ("d0", "d1", "e0", "e1"), misses)
    if result["threshold_saturated"]:
        misses.append("STATUS reports an error threshold saturated")
    if not 0 < result["dlev"] < DLEV_RAIL:
        misses.append(f"dlev {result['dlev']} on its rail")
    reach = error_reach(result)
    return note + f"; dlev {result['dlev']}, reach of e0 and e1 {reach['e0']} and {reach['e1']}"


def check_saturated(result, params, fibre, case, misses):
    if not result["threshold_saturated"]:
        misses.append("STATUS does not report the saturated error threshold")
    note = trims_near(result, params, fibre, case, ("e0", "e1"), misses)
    start = result["adapt_start"]
    if start is None or start["dlev"] != case["mode"]["dlev_start"]:
        misses.append(f"ADAPT started at dlev {None if start is None else start['dlev']}")
    reach = error_reach(result)
    return (note + f"; ADAPT from dlev {start['dlev'] if start else None}, dlev {result['dlev']}, "
            f"reach of e0 and e1 {reach['e0']} and {reach['e1']}")


def check_centred(result, params, fibre, case, misses):
    note = check_trained(result, params, fibre, case, misses)
    if result["state"] != "READY":
        return note
    centre = centre_code(params, fibre, case, result)
    if abs(result["rdac"] - centre) > 2.0:
        misses.append(f"rdac {result['rdac']} lies {result['rdac'] - centre:+.1f} codes from the eye centre")
    return note + f", eye centre at rdac {centre:.1f}"


def check_postcursor(result, params, fibre, case, misses):
    if not expect_ready(result, misses):
        return ""
    centre = centre_code(params, fibre, case, result)
    if abs(result["rdac"] - centre) > 2.0:
        misses.append(f"rdac {result['rdac']} lies {result['rdac'] - centre:+.1f} codes from the eye centre")
    residual = check_residual(result, params, fibre, case, misses)
    return f"eye centre at rdac {centre:.1f}, {residual}"


def check_dead_link(result, params, fibre, case, misses):
    if result["state"] == "READY" and result["prbs_errors"] == 0:
        misses.append("READY with no errors over a dead link")
    return ""


def check_timeout(result, params, fibre, case, misses):
    if result["state"] != "FAULT" or result["fault_reason"] != "TIMEOUT":
        misses.append("did not time out")
    elif result["fault_step"] != case["timeout_step"]:
        misses.append(f"time-out named {result['fault_step']}")
    return ""


def cases(params):
    """Every case as (name, corner, fibre, check, extra case keys)."""
    listed = []
    for corner in CORNERS:
        listed.append(("long fibre 200 uA pp, trained then counted", corner, "long", check_trained,
                       {"trace": TRACE_STEP} if corner == "typical" else {}))
    for corner in CORNERS:
        listed.append(("short fibre 400 uA pp, rdac reaches both crossings", corner, "short", check_short,
                       {"trace": TRACE_STEP} if corner == "typical" else {}))
    # A quarter of the long fibre's light on the same codes: the cursors scale by a quarter,
    # and the light's floor, a third of pp, comes 50 uA lower
    section = params["slow"]["long"]
    listed.append(("long fibre 50 uA pp on the 200 uA pp codes, trained then counted", "slow", "long",
                   check_trained, {"cursors_mv": [value / 4 for value in section["cursors_mv"]],
                                   "main": section["main"], "offset_ua": -50.0,
                                   "mode": {"tap_start": section["tap_start"] // 4,
                                            "dlev_start": section["dlev_start"] // 4}}))
    for corner in CORNERS:
        listed.append(("short fibre, rdac LSB 2.33 uA and +32 uA offset", corner, "short", check_short_headroom,
                       {"lsb_ua": 2.33, "offset_ua": 32.0}))
    typical = params["typical"]
    listed.append(("long fibre, tap adapts from zero", "typical", "long", check_trained, {"mode": {"tap_start": 0}}))
    for fibre in ("long", "short"):
        for offset in (20.0, -20.0):
            listed.append((f"{fibre} fibre with {offset:+.0f} uA offset, rdac at the eye centre", "typical", fibre,
                           check_centred, {"offset_ua": offset}))
    listed.append(("offset loop against the reference search, no noise", "typical", "long", check_reference,
                   {"params": quiet(typical)}))
    offset = clipping_offset(typical, 2.33)
    listed.append(("short fibre, 3/16 crossing past the upper rail", "typical", "short", check_clipped,
                   {"lsb_ua": 2.33, "offset_ua": 300.0 if offset is None else offset}))
    listed.append(("offset beyond the rdac range", "typical", "long", check_out_of_range, {"offset_ua": -400.0}))
    # Eye centres a few codes past each rail of rdac, where one crossing still lies inside,
    # and on the short fibre a few codes inside each rail, where one crossing lies past it
    for fibre in ("long", "short"):
        for centre in (255 + RAIL_CODES, -RAIL_CODES):
            listed.append((f"{fibre} fibre, eye centre at rdac {centre}", "typical", fibre, check_centre_beyond_rail,
                           {"centre": centre, "offset_ua": centring_offset(typical, fibre, centre)}))
    for centre in (255 - RAIL_CODES, RAIL_CODES):
        listed.append((f"short fibre, eye centre at rdac {centre}", "typical", "short", check_centre_inside_rail,
                       {"centre": centre, "offset_ua": centring_offset(typical, "short", centre)}))
    for lsb in (0, 1, -1):
        offset = lsb * typical["long"]["thr_mv"]
        listed.append((f"slicer offsets of {lsb:+d} LSB", "typical", "long", check_slicer_offsets,
                       {"slicer_offsets_mv": dict.fromkeys(("d0", "e0", "d1", "e1"), offset)}))
    listed.append(("starting dlev 40 with error-slicer offsets of +-10 mV", "typical", "long", check_dlev_hold,
                   {"slicer_offsets_mv": {"e0": 10.0, "e1": -10.0}, "mode": {"dlev_start": 40}}))

    # Error-slicer offsets of +-60 mV at slow, where dlev trains highest
    wide = {"e0": 60.0, "e1": -60.0}
    listed.append(("long fibre 200 uA pp, error-slicer offsets of +-60 mV, threshold within range", "slow", "long",
                   check_error_reach, {"slicer_offsets_mv": wide}))
    listed.append(("long fibre, error-slicer offsets of +-60 mV and starting dlev 120, threshold saturates", "slow",
                   "long", check_saturated, {"slicer_offsets_mv": wide, "mode": {"dlev_start": 120}}))
    for corner in CORNERS:
        section = params[corner]["long"]
        listed.append(("first post-cursor at 0.8 of the main", corner, "long", check_postcursor,
                       {"cursors_mv": postcursor_cursors(section), "main": section["main"]}))
    for corner in CORNERS:
        for fibre, other in (("long", "short"), ("short", "long")):
            listed.append((f"channel mode switched from {fibre} to {other} at READY", corner, fibre, check_switch,
                           {"switch_to": other}))
    listed.append(("channel mode switched from short to long during CAL_SLICER", "typical", "short", check_switch,
                   {"switch_to": "long", "switch_at": "CAL_SLICER", "switch_after": 1500}))
    listed.append(("channel mode switched from long to short during CAL_REPLICA", "typical", "long", check_switch,
                   {"switch_to": "short", "switch_at": "CAL_REPLICA", "switch_after": 500}))
    listed.append(("run cleared during CAL_SLICER, then set on the short fibre", "typical", "long", check_switch,
                   {"switch_to": "short", "switch_at": "CAL_SLICER", "switch_after": 1500, "clear_run": True}))
    listed.append(("long mode rewritten at READY with a starting tap of zero", "typical", "long", check_switch,
                   {"switch_to": "long", "rewrite_mode": {"tap_start": 0}}))
    listed.append(("long mode rewritten at READY with summer gain 3", "typical", "long", check_switch,
                   {"switch_to": "long", "rewrite_mode": {"gain": 3}}))
    listed.append(("long mode rewritten at READY with front-end load code 1", "typical", "long", check_switch,
                   {"switch_to": "long", "rewrite_mode": {"load": 1}}))
    listed.append(("long mode rewritten at READY with divider code 3", "typical", "long", check_switch,
                   {"switch_to": "long", "rewrite_mode": {"divide": 3}}))
    listed.append(("light removed after ADAPT", "typical", "long", check_dead_link, {"light_off_at": "CHECK"}))
    listed.append(("light removed after CAL_REPLICA, ADAPT times out", "typical", "long", check_timeout,
                   {"light_off_at": "ADAPT", "timeout_step": "ADAPT"}))
    listed.append(("light removed after RECENTRE, READAPT times out", "typical", "long", check_timeout,
                   {"light_off_at": "READAPT", "timeout_step": "READAPT"}))
    return listed


def main():
    parser = argparse.ArgumentParser(description="Logic bench on the bit-level model")
    parser.add_argument("--params-dir", default=str(ROOT / "model" / "params"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", help="run only the cases whose name contains this text")
    args = parser.parse_args()

    # Parameters of every corner
    params = {}
    for corner in CORNERS:
        path = Path(args.params_dir) / f"{corner}.toml"
        try:
            params[corner] = train.load_params(path)
        except (OSError, ValueError) as failure:
            print(f"error: {failure}", file=sys.stderr)
            return 2
        print(f"parameters for {corner} from {path}", flush=True)

    # Keep every simulation folder, workers' too, in one place removed at the end
    scratch = tempfile.TemporaryDirectory(prefix="sumlux_logic_bench_")
    os.environ["SUMLUX_SIM_DIR"] = scratch.name

    # Compile and run the reset test
    try:
        print("compiling the RTL for Icarus", flush=True)
        train.simulator()
        print("reset test", flush=True)
        unknowns = train.reset_unknowns()
    except train.SimulationError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 2
    print(f"  {unknowns} outputs unknown after reset", flush=True)

    # Cases, two at a time
    listed = [entry for entry in cases(params) if not args.only or args.only in entry[0]]
    print(f"running {len(listed)} cases", flush=True)
    outcomes = []
    try:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_case, name, corner, extra.pop("params", params[corner]), fibre, check, extra)
                       for name, corner, fibre, check, extra in listed]
            for future in futures:
                outcome = future.result()
                verdict = "PASS" if not outcome["misses"] else "MISS"
                print(f"case {outcome['name']} at {outcome['corner']}: {verdict} "
                      f"({outcome['seconds']:.0f} s)", flush=True)
                print(f"  {outcome['summary']}", flush=True)
                for miss in outcome["misses"]:
                    print(f"  miss: {miss}", flush=True)
                outcomes.append(outcome)
    except train.SimulationError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 2

    scratch.cleanup()
    failures = sum(1 for outcome in outcomes if outcome["misses"])
    print(f"failures = {failures}")
    print(f"cases = {len(outcomes)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
