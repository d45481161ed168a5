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

STATES = ("RESET", "SETTLE", "MODE", "CAL_SLICER", "CAL_REPLICA", "ADAPT", "RECENTRE", "READAPT", "CHECK",
          "READY", "FAULT")
REASONS = ("NONE", "TIMEOUT", "RANGE", "ERRORS")
DACS = ("rdac", "d0", "d1", "e0", "e1")

CTRL, MODE_SHORT, MODE_LONG, STATUS, CODES, TRIMS, PRBS, THRESHOLDS = range(8)
OUTPUTS = ("rdac", "ctle", "tap", "zero", "thr_d0", "thr_e0", "thr_d1", "thr_e1", "status", "reg_rdata")


def signed8(value):
    return value - 256 if value & 0x80 else value


def tap_from_pins(value):
    return -(value & 63) if value & 64 else value & 63


def mode_word(ctle, tap, dlev):
    magnitude = abs(tap)
    return ctle | (magnitude << 8) | ((1 << 14) if tap < 0 else 0) | (dlev << 16)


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


async def feed_words(dut, model, running):
    """Turn the pins into decisions, one deserialiser word per ck200 edge."""
    pins = None
    while running["on"]:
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


@cocotb.test()
async def train_case(dut):
    case = json.loads(Path(os.environ["SUMLUX_CASE"]).read_text())
    params = case["params"]
    fibre = case["fibre"]
    model = BitLevel(
        params, fibre, seed=case.get("seed", 1),
        offset_ua=case.get("offset_ua", 0.0),
        slicer_offsets_mv=case.get("slicer_offsets_mv"),
        lsb_ua=case.get("lsb_ua"),
        cursors_mv=case.get("cursors_mv"),
        main=case.get("main"),
    )
    label = case.get("label", fibre)
    light_off_at = case.get("light_off_at")
    max_cycles = case.get("max_cycles", 40000)

    await start_clocks(dut)
    await reset(dut)
    running = {"on": True}
    cocotb.start_soon(feed_words(dut, model, running))

    # Load both channel modes and start
    for address, name in ((MODE_SHORT, "short"), (MODE_LONG, "long")):
        section = dict(params[name])
        section.update(case.get("mode", {}) if name == fibre else {})
        await write_register(dut, address, mode_word(section["ctle"], section["tap_start"], section["dlev_start"]))
    await write_register(dut, CTRL, 1 | (2 if fibre == "long" else 0))

    # Follow the sequencer to READY or FAULT
    state = None
    entered = 0
    steps = []
    adapt_start = None
    recentre_tap = None
    adapt_trace = []
    cycle = 0
    while cycle < max_cycles:
        await RisingEdge(dut.ck100)
        cycle += 1
        now = STATES[int(dut.status.value) & 15]
        if now != state:
            state = now
            entered = cycle
            steps.append({"state": now, "cycle": cycle})
            print(f"  {label}: cycle {cycle}, {now}", flush=True)
            if light_off_at == now:
                model.light_off = True
                print(f"  {label}: cycle {cycle}, light removed", flush=True)
            if now in ("READY", "FAULT"):
                break
        if now in ("ADAPT", "READAPT"):
            adapt_trace.append((tap_from_pins(int(dut.tap.value)), int(dut.adaptation.dlev.value)))
        if now == "ADAPT" and cycle == entered + 3:
            adapt_start = {"tap": tap_from_pins(int(dut.tap.value)), "dlev": int(dut.adaptation.dlev.value)}
        if now == "RECENTRE" and cycle == entered:
            recentre_tap = tap_from_pins(int(dut.tap.value))
    running["on"] = False

    # Spread of the codes over the last 1024 cycles of adaptation
    tail = adapt_trace[-1024:]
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
        "cycles": cycle,
        "steps": steps,
        "adapt_start": adapt_start,
        "recentre_tap": recentre_tap,
        "adapt_spread": spread,
        "rdac": codes & 255,
        "ctle": (codes >> 8) & 15,
        "tap": tap_from_pins((codes >> 16) & 127),
        "dlev": (codes >> 24) & 127,
        "trims": {name: (trims >> 8 * index) & 255 for index, name in enumerate(("d0", "d1", "e0", "e1"))},
        "thr_d0": signed8(thresholds & 255),
        "thr_e0": signed8((thresholds >> 8) & 255),
        "thr_d1": signed8((thresholds >> 16) & 255),
        "thr_e1": signed8((thresholds >> 24) & 255),
        "prbs_seeded": bool(prbs >> 16 & 1),
        "prbs_errors": prbs & 0xFFFF,
        "lsb_ua": model.parameters["lsb_ua"],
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
        "tap": result["tap"],
        "thr_d0": expected_threshold(trims["d0"], 0),
        "thr_d1": expected_threshold(trims["d1"], 0),
        "thr_e0": expected_threshold(trims["e0"], result["dlev"]),
        "thr_e1": expected_threshold(trims["e1"], result["dlev"]),
    }
    pins = {
        "rdac": int(dut.rdac.value),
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
