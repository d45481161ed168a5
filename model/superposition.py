# Superposition gap of the slice
from pathlib import Path

import numpy as np

from model import blocks, channel, eye_model, measure, prbs, spice

ROOT = blocks.ROOT
UI = blocks.UI
QUARTER = 0.25

# Bits source base and amplitude: a one after zeros, and a zero after ones
CASES = {"rising": (0.0, 1.0), "falling": (1.0, -1.0)}

def pulse_deck(header, netlist, vdd, fibre, mode, base=0.0, amplitude=1.0):
    """One bit of light from base to base + amplitude and back, through the channel and the slice.

    With base 0 and amplitude 1 the deck is blocks.pulse_deck's.
    """
    bits = np.zeros(blocks.PULSE_BITS, dtype=np.uint8)
    bits[blocks.PULSE_BIT] = 1
    times, values = prbs.pwl(bits, UI, v0=base, v1=base + amplitude)
    source = spice.pwl_source("Vbits", "bitsrc", "0", times, values)
    stop = blocks.PULSE_BITS * UI + channel.FIBRE_DELAY
    codes = blocks.mode_codes(mode, blocks.mean_code(mode["pp_ua"]))

    # Keep the clocks running as in the pulse runs, because parked clocks move
    # the zero level at the slicer input
    clocks = blocks.clock_sources(vdd, blocks.PULSE_PHASE)
    light = "one bit of light"
    if (base, amplitude) != (0.0, 1.0):
        light = f"light from {base:g} by {amplitude:g} for one bit"

    return blocks.common(header, netlist, vdd) + f"""
.include {ROOT / 'bench' / f'channel_{fibre}.sp'}

* {light} into the channel and photodiode
{source}Rbits bitsrc bits 50
Xchannel bits x channel_{fibre}
Xpd x pad pdbias photodiode pp={mode['pp_ua']:g}u

{clocks}
{blocks.slice_instance(codes)}

.options klu
{blocks.OPERATING_POINT}
.control
save v(xslice.xdfe.sume_p) v(xslice.xdfe.sume_n) v(xslice.xdfe.sumo_p) v(xslice.xdfe.sumo_n)
tran 5p {stop} 0 {blocks.PULSE_STEP}
let even = v(xslice.xdfe.sume_p) - v(xslice.xdfe.sume_n)
let odd = v(xslice.xdfe.sumo_p) - v(xslice.xdfe.sumo_n)
wrdata pulse.dat even odd
.endc
.end
"""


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


def run_pulse(header, netlist, vdd, fibre, mode, case, height, folder):
    """Run one pulse deck and return its (t, mV) at the slicer input."""
    base, amplitude = CASES[case]
    scale = 1.0 if height == "full" else QUARTER
    deck = pulse_deck(header, netlist, vdd, fibre, mode, base, amplitude * scale)
    print(f"superposition: {fibre} fibre, {case} {height} pulse", flush=True)
    result = spice.run(deck, Path(folder) / f"{case}_{height}", outputs=("pulse.dat",))
    return blocks.pulse_response(result.data["pulse.dat"], fibre)
