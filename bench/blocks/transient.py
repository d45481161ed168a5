# Lane operating point and PRBS runs
from bench import spice
from bench.blocks.pulse import PULSE_PHASE, clock_delay
from bench.blocks.slice import EXAMPLE_MODE, UI, mean_code, mode_codes, run_file, slice_instance
from model import channel, prbs

OP_DECK = "bench/slice_op.sp"
OP_RUN = "bench/runs/slice_op.inc"
LANE_DECK = "bench/slice_lane.sp"
LANE_RUN = "bench/runs/slice_lane.inc"
OUTPUT = "lane.dat"

# Example lane: the long fibre at the mean rdac code, the pulse runs' clock phase and the
# lane bench's default of 40 settling, 128 compared and 24 latency bits
EXAMPLE_BITS = 40 + 128 + 24


def describe(codes):
    names = ("rdac", "ctle", "gain", "divide", "load", "tap", "thr_d0", "thr_e0", "thr_d1", "thr_e1")
    return f"{codes['pp_ua']:g} uA pp, " + ", ".join(f"{name} {codes[name]}" for name in names)


def op_text(codes, title):
    """Run file of slice_op.sp: the light and the slice at the lane's codes."""
    return run_file(title, [("pp", f"{codes['pp_ua']:g}u")], [slice_instance(codes)])


def prbs_text(codes, bits, stop, title):
    """Run file of slice_lane.sp: the light, the bit source, the fibre, the clock phase and the slice."""
    fibre = codes["fibre"]
    channel.check_fibre(fibre)
    times, values = prbs.pwl(bits, UI)
    params = [("pp", f"{codes['pp_ua']:g}u"), ("clock_delay", clock_delay(codes["clock_phase_ps"] * 1e-12)),
              ("stop", f"{stop}")]
    lines = [spice.pwl_source("Vbits", "bitsrc", "0", times, values).rstrip("\n"), f"Xchannel bits x channel_{fibre}",
             slice_instance(codes)]
    return run_file(title, params, lines)


def run_op(setting, codes, folder):
    """TIA output common modes, signal and replica, at the mean light."""
    title = f"Lane operating point run: {describe(codes)}"
    result = spice.run_deck(OP_DECK, setting, folder, op_text(codes, title))
    return {"tia_out": result.measure("tiacm"), "rep_out": result.measure("repcm")}


def run_prbs(setting, codes, bits, stop, folder) -> spice.Result:
    """PRBS7 through the channel and the whole slice, recorded in lane.dat."""
    title = (f"Lane PRBS run: {codes['fibre']} fibre at {describe(codes)}, clock phase"
             f" {codes['clock_phase_ps']:g} ps, {len(bits)} bits")
    return spice.run_deck(LANE_DECK, setting, folder, prbs_text(codes, bits, stop, title), outputs=(OUTPUT,))


def example():
    codes = dict(mode_codes(EXAMPLE_MODE, mean_code(EXAMPLE_MODE["pp_ua"])), fibre="long",
                 pp_ua=EXAMPLE_MODE["pp_ua"], clock_phase_ps=PULSE_PHASE * 1e12)
    bits = prbs.prbs7(EXAMPLE_BITS)
    stop = EXAMPLE_BITS * UI + channel.FIBRE_DELAY
    written = "Written by bench/blocks/transient.py example():"
    return {OP_RUN: op_text(codes, f"{written} {describe(codes)}"),
            LANE_RUN: prbs_text(codes, bits, stop, f"{written} long fibre at {describe(codes)}, clock phase"
                                                   f" {codes['clock_phase_ps']:g} ps, {EXAMPLE_BITS} bits of PRBS7")}
