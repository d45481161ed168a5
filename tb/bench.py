# Logic testbench on the bit-level model
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.bitlevel import BitLevel  # noqa: E402
from tb.trace import STATES, TrainingTrace  # noqa: E402

REASONS = ("NONE", "TIMEOUT", "RANGE", "ERRORS")
DACS = ("rdac", "d0", "d1", "e0", "e1")

SATURATION_STATES = ("ADAPT", "RECENTRE", "READAPT", "CHECK", "READY")

REGISTERS = ("CTRL", "MODE_SHORT", "MODE_LONG", "STATUS", "CODES", "TRIMS", "PRBS", "THRESHOLDS")
CTRL, MODE_SHORT, MODE_LONG, STATUS, CODES, TRIMS, PRBS, THRESHOLDS = range(len(REGISTERS))
OUTPUTS = ("rdac", "ctle", "sgain", "load", "divide", "tap", "zero", "thr_d0", "thr_e0", "thr_d1", "thr_e1", "status",
           "reg_rdata")
MODE_PINS = ("ctle", "sgain", "load", "divide")


def signed8(value):
    return value - 256 if value & 0x80 else value


def tap_from_pins(value):
    return -(value & 63) if value & 64 else value & 63


def mode_word(section):
    tap = section["tap_start"]
    magnitude = abs(tap)
    return (section["ctle"] | (magnitude << 8) | ((1 << 14) if tap < 0 else 0) | (section["dlev_start"] << 16)
            | (section["gain"] << 24) | (section["load"] << 26) | (section["divide"] << 28))


def decode_status(value):
    flags = (value >> 16) & 31
    clipped = (value >> 21) & 31
    return {
        "state": STATES[value & 15] if (value & 15) < len(STATES) else f"state {value & 15}",
        "fault_step": STATES[(value >> 6) & 15] if (value >> 10) & 3 else "NONE",
        "fault_reason": REASONS[(value >> 10) & 3],
        "fault_dac": DACS[(value >> 12) & 7] if ((value >> 12) & 7) < len(DACS) else "none",
        "flags": {name: bool(flags >> index & 1) for index, name in enumerate(DACS)},
        "clipped": {name: bool(clipped >> index & 1) for index, name in enumerate(DACS)},
        "threshold_saturated": bool(value >> 26 & 1),
    }


async def start_clocks(dut):
    # ck100 rises with every other ck200 rise, as the divider makes them
    Clock(dut.ck200, 5, unit="ns", impl="gpi").start()
    Clock(dut.ck100, 10, unit="ns", impl="gpi").start()


async def reset(dut):
    dut.rst_n.value = 0
    dut.dq.value = 0
    dut.eq.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    for _ in range(4):
        await FallingEdge(dut.ck100)
    dut.rst_n.value = 1

    # Wait out the synchronised release before the first register write
    for _ in range(4):
        await FallingEdge(dut.ck100)


async def write_register(dut, address, value):
    await FallingEdge(dut.ck100)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.ck100)
    dut.reg_we.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.ck100)
    dut.reg_addr.value = address
    await FallingEdge(dut.ck100)
    return int(dut.reg_rdata.value)


async def feed_words(dut, source, running):
    """Turn the pins into decisions, one deserialiser word per ck200 edge."""
    pins = None
    while running["on"]:
        model = source["model"]
        await RisingEdge(dut.ck200)

        # Read the codes where ck100 falls, clear of their own edge, and keep
        # them for the next word, which falls on the edge that may change them
        if pins is None or round(get_sim_time("ns")) % 10 == 5:
            pins = (
                int(dut.rdac.value), tap_from_pins(int(dut.tap.value)), int(dut.zero.value),
                (signed8(int(dut.thr_d0.value)), signed8(int(dut.thr_e0.value)),
                 signed8(int(dut.thr_d1.value)), signed8(int(dut.thr_e1.value))),
            )
        data, error = model.word(*pins)
        dut.dq.value = data
        dut.eq.value = error


def fibre_model(case, fibre, seed):
    return BitLevel(
        case["params"], fibre, seed=seed,
        offset_ua=case.get("offset_ua", 0.0),
        slicer_offsets_mv=case.get("slicer_offsets_mv"),
        lsb_ua=case.get("lsb_ua"),
        cursors_mv=case.get("cursors_mv"),
        main=case.get("main"),
    )


def error_threshold_saturated(dut):
    """Whether trim plus dlev lies beyond the 8-bit range at either error slicer."""
    level = int(dut.adaptation.dlev.value)
    for name in ("trim_e0", "trim_e1"):
        total = int(getattr(dut.calibration, name).value) - 128 + level
        if not -128 <= total <= 127:
            return True
    return False


def mode_pins(dut):
    return {name: int(getattr(dut, name).value) for name in MODE_PINS}


def trace_codes(dut):
    return {
        "state": int(dut.status.value) & 15,
        "rdac": int(dut.rdac.value),
        "tap": tap_from_pins(int(dut.tap.value)),
        "dlev": int(dut.adaptation.dlev.value),
        **{name: int(getattr(dut.calibration, f"trim_{name}").value) for name in ("d0", "d1", "e0", "e1")},
    }


async def follow(dut, label, source, case, cycle, stop_at=None, stop_after=0, trace=None, state=None):
    """Follow the sequencer to READY or FAULT, or to stop_after cycles into the state stop_at."""
    light_off_at = case.get("light_off_at")
    last = cycle + case.get("max_cycles", 40000)
    steps = [] if state is None else [{"state": state, "cycle": cycle}]
    record = {"state": state, "steps": steps, "adapt_start": None, "recentre_tap": None, "adapt_trace": [],
              "mode_pins": None, "mode_pins_moved": None, "saturation_seen": False}
    entered = cycle

    # A write that left the sequencer in READY or FAULT has nothing more to follow
    if state in ("READY", "FAULT"):
        last = cycle
    while cycle < last:
        await RisingEdge(dut.ck100)
        cycle += 1
        now = STATES[int(dut.status.value) & 15]
        if trace is not None:
            trace.add(cycle, trace_codes(dut), int(dut.data.value))
        if now != record["state"]:
            record["state"] = now
            entered = cycle
            record["steps"].append({"state": now, "cycle": cycle})
            print(f"  {label}: cycle {cycle}, {now}", flush=True)
            if light_off_at == now:
                source["model"].light_off = True
                print(f"  {label}: cycle {cycle}, light removed", flush=True)
            if now in ("READY", "FAULT") and stop_at is None:
                break
        if now == stop_at and cycle >= entered + stop_after:
            break
        if now in ("READY", "FAULT") and stop_at is not None and now != stop_at:
            break
        if now in ("ADAPT", "READAPT"):
            record["adapt_trace"].append((tap_from_pins(int(dut.tap.value)), int(dut.adaptation.dlev.value)))
        # Keep the codes that MODE applied and the first cycle that moves them,
        # and the saturation since SETTLE
        if now == "SETTLE":
            record["mode_pins"] = None
            record["mode_pins_moved"] = None
            record["saturation_seen"] = False
        if now == "CAL_SLICER" and cycle == entered:
            record["mode_pins"] = mode_pins(dut)
        elif record["mode_pins"] is not None and record["mode_pins_moved"] is None:
            pins = mode_pins(dut)
            if pins != record["mode_pins"]:
                record["mode_pins_moved"] = {"cycle": cycle, "state": now, **pins}
        if now in SATURATION_STATES and not record["saturation_seen"]:
            record["saturation_seen"] = error_threshold_saturated(dut)

        if now == "ADAPT" and cycle == entered + 3:
            record["adapt_start"] = {"tap": tap_from_pins(int(dut.tap.value)), "dlev": int(dut.adaptation.dlev.value)}
        if now == "RECENTRE" and cycle == entered:
            record["recentre_tap"] = tap_from_pins(int(dut.tap.value))
    if trace is not None:
        trace.finish(cycle, trace_codes(dut))
    record["cycle"] = cycle
    return record


async def change_mode(dut, source, case, fibre, label, cycle):
    """Swap the light and the fibre bit of CTRL on the same falling edge.

    With clear_run in the case, run is cleared first and set again by the write
    that changes the fibre, which is then an ordinary start. With rewrite_mode,
    the mode register of the other fibre is written first, and then that of the
    running fibre with the changed fields in place of the CTRL write.
    """
    seen = {}
    if case.get("clear_run"):
        await write_register(dut, CTRL, 0 if fibre == "long" else 2)
        for _ in range(8):
            await RisingEdge(dut.ck100)
        seen["stopped_state"] = STATES[int(dut.status.value) & 15]
        cycle += 9
        print(f"  {label}: cycle {cycle}, run cleared, {seen['stopped_state']}", flush=True)

    address, value = CTRL, 1 | (2 if fibre == "long" else 0)
    if case.get("rewrite_mode"):
        words = {}
        for name, register in (("short", MODE_SHORT), ("long", MODE_LONG)):
            section = dict(case["params"][name], **case["rewrite_mode"])
            words[name] = (register, mode_word(section))
        await write_register(dut, *words["long" if fibre == "short" else "short"])
        for _ in range(8):
            await RisingEdge(dut.ck100)
        seen["unselected_state"] = STATES[int(dut.status.value) & 15]
        cycle += 9
        print(f"  {label}: cycle {cycle}, other mode register written, {seen['unselected_state']}", flush=True)
        address, value = words[fibre]
    written = STATES[int(dut.status.value) & 15]

    await FallingEdge(dut.ck100)
    if fibre != case["fibre"]:
        source["model"] = fibre_model(case, fibre, case.get("seed", 1) + 1)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    print(f"  {label}: cycle {cycle}, {REGISTERS[address]} written for the {fibre} fibre", flush=True)
    await FallingEdge(dut.ck100)
    dut.reg_we.value = 0

    # The write lands on the next rising edge and the sequencer follows one edge later
    for waited in range(1, 9):
        await RisingEdge(dut.ck100)
        now = STATES[int(dut.status.value) & 15]
        if now != written:
            break
    seen["restart_state"] = now
    return seen, cycle + 1 + waited


@cocotb.test()
async def train_case(dut):
    case = json.loads(Path(os.environ["SUMLUX_CASE"]).read_text())
    params = case["params"]
    fibre = case["fibre"]
    switch_to = case.get("switch_to")
    source = {"model": fibre_model(case, fibre, case.get("seed", 1))}
    label = case.get("label", fibre)
    trace = TrainingTrace(case["trace"]) if case.get("trace") else None

    await start_clocks(dut)
    await reset(dut)
    running = {"on": True}
    cocotb.start_soon(feed_words(dut, source, running))

    # Load both channel modes and start
    for address, name in ((MODE_SHORT, "short"), (MODE_LONG, "long")):
        section = dict(params[name])
        section.update(case.get("mode", {}) if name == fibre else {})
        await write_register(dut, address, mode_word(section))
    await write_register(dut, CTRL, 1 | (2 if fibre == "long" else 0))

    # Follow the sequencer to READY or FAULT
    stop_at = case.get("switch_at", "READY") if switch_to else None
    record = await follow(dut, label, source, case, 0, stop_at, case.get("switch_after", 0), trace)
    before = None
    if switch_to:
        # Change the mode, then follow the retraining
        before = {
            "state": record["state"], "cycles": record["cycle"], "steps": record["steps"],
            **mode_pins(dut), "rdac": int(dut.rdac.value),
            "tap": tap_from_pins(int(dut.tap.value)), "dlev": int(dut.adaptation.dlev.value),
            "prbs_errors": int(dut.link_check.errors.value),
        }
        if record["state"] == stop_at:
            seen, cycle = await change_mode(dut, source, case, switch_to, label, record["cycle"])
            print(f"  {label}: cycle {cycle}, {seen['restart_state']}", flush=True)
            before.update(seen)
            record = await follow(dut, label, source, case, cycle, state=seen["restart_state"])
    running["on"] = False
    state = record["state"]

    # Spread of the codes over the last 1024 cycles of adaptation
    tail = record["adapt_trace"][-1024:]
    spread = None
    if tail:
        spread = {
            "tap": max(code for code, _ in tail) - min(code for code, _ in tail),
            "dlev": max(level for _, level in tail) - min(level for _, level in tail),
        }

    # Read back the registers
    status = decode_status(await read_register(dut, STATUS))
    codes = await read_register(dut, CODES)
    trims = await read_register(dut, TRIMS)
    prbs = await read_register(dut, PRBS)
    thresholds = await read_register(dut, THRESHOLDS)
    result = dict(status)
    result.update({
        "finished": state in ("READY", "FAULT"),
        "cycles": record["cycle"],
        "steps": record["steps"],
        "adapt_start": record["adapt_start"],
        "recentre_tap": record["recentre_tap"],
        "adapt_spread": spread,
        "rdac": codes & 255,
        "ctle": (codes >> 8) & 15,
        "gain": (codes >> 12) & 3,
        "load": (codes >> 14) & 3,
        "divide": codes >> 30 & 3,
        "mode_pins": record["mode_pins"],
        "mode_pins_moved": record["mode_pins_moved"],
        "saturation_seen": record["saturation_seen"],
        "tap": tap_from_pins((codes >> 16) & 127),
        "dlev": (codes >> 23) & 127,
        "trims": {name: (trims >> 8 * index) & 255 for index, name in enumerate(("d0", "d1", "e0", "e1"))},
        "thr_d0": signed8(thresholds & 255),
        "thr_e0": signed8((thresholds >> 8) & 255),
        "thr_d1": signed8((thresholds >> 16) & 255),
        "thr_e1": signed8((thresholds >> 24) & 255),
        "prbs_seeded": bool(prbs >> 16 & 1),
        "prbs_errors": prbs & 0xFFFF,
        "lsb_ua": source["model"].parameters["lsb_ua"],
        "before": before,
        "trace": None if trace is None else trace.record(),
    })
    result["pin_mismatches"] = compare_pins(dut, result)
    Path(os.environ["SUMLUX_RESULT"]).write_text(json.dumps(result, indent=1))


def expected_threshold(code, level):
    return max(-128, min(127, code - 128 + level))


def compare_pins(dut, result):
    """Pins against the readback and against the conversion from the loop's codes."""
    trims = result["trims"]
    expected = {
        "rdac": result["rdac"],
        "ctle": result["ctle"],
        "sgain": result["gain"],
        "load": result["load"],
        "divide": result["divide"],
        "tap": result["tap"],
        "thr_d0": expected_threshold(trims["d0"], 0),
        "thr_d1": expected_threshold(trims["d1"], 0),
        "thr_e0": expected_threshold(trims["e0"], result["dlev"]),
        "thr_e1": expected_threshold(trims["e1"], result["dlev"]),
    }
    pins = {
        "rdac": int(dut.rdac.value),
        **mode_pins(dut),
        "tap": tap_from_pins(int(dut.tap.value)),
        **{name: signed8(int(getattr(dut, name).value)) for name in ("thr_d0", "thr_d1", "thr_e0", "thr_e1")},
    }
    mismatches = []
    for name, value in expected.items():
        if pins[name] != value:
            mismatches.append(f"{name} pin {pins[name]}, expected {value}")
        if name.startswith("thr_") and result[name] != value:
            mismatches.append(f"{name} readback {result[name]}, expected {value}")
    return mismatches


@cocotb.test()
async def reset_outputs(dut):
    await start_clocks(dut)
    unknown = set()

    def look():
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)

    # Hold reset with every other input still unknown
    dut.rst_n.value = 0
    for _ in range(3):
        await FallingEdge(dut.ck100)
    look()

    # Release with idle inputs and watch the outputs settle
    dut.dq.value = 0
    dut.eq.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    await FallingEdge(dut.ck100)
    look()
    dut.rst_n.value = 1
    for _ in range(20):
        await FallingEdge(dut.ck100)
        look()

    # Read every register address
    for address in range(16):
        dut.reg_addr.value = address
        await FallingEdge(dut.ck100)
        if not dut.reg_rdata.value.is_resolvable:
            unknown.add(f"register {address}")

    for name in sorted(unknown):
        print(f"  unknown after reset: {name}", flush=True)
    Path(os.environ["SUMLUX_RESULT"]).write_text(json.dumps({"reset_unknowns": len(unknown), "names": sorted(unknown)}))
