"""Lane code ties"""

import re
from pathlib import Path

import pytest

from bench.blocks import pulse, transient
from bench.blocks.slice import bits_of, code_pins, mode_codes, slice_instance

ROOT = Path(__file__).resolve().parents[1]

CODES = {"rdac": 79, "ctle": 9, "gain": 2, "divide": 2, "load": 1, "tap": 44, "thr_d0": 0, "thr_d1": -1, "thr_e0": 100, "thr_e1": -128}


def test_bits_lsb_first():
    assert bits_of(6, 4) == ["vss", "vdd", "vdd", "vss"]


def test_signed_bits_twos_complement():
    assert bits_of(-1, 8, signed=True) == ["vdd"] * 8
    assert bits_of(-128, 8, signed=True) == ["vss"] * 7 + ["vdd"]
    assert bits_of(127, 8, signed=True) == ["vdd"] * 7 + ["vss"]


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        bits_of(256, 8)
    with pytest.raises(ValueError):
        bits_of(128, 8, signed=True)
    with pytest.raises(ValueError):
        bits_of(-1, 8)


def test_code_pins_follow_slice_port_order():
    pins = code_pins(CODES)
    assert len(pins) == 8 + 4 + 7 + 1 + 2 + 2 + 2 + 32
    assert pins[:8] == bits_of(79, 8)
    assert pins[8:12] == ["vdd", "vss", "vss", "vdd"]
    assert pins[12:18] == bits_of(44, 6) and pins[18] == "vss"
    assert pins[19] == "vss"
    assert pins[20:22] == ["vss", "vdd"]
    assert pins[22:24] == ["vss", "vdd"]
    assert pins[24:26] == ["vdd", "vss"]
    assert pins[26:34] == ["vss"] * 8
    assert pins[34:42] == bits_of(100, 8)
    assert pins[42:50] == ["vdd"] * 8
    assert pins[50:58] == ["vss"] * 7 + ["vdd"]


def test_negative_tap_sets_sign_bit():
    pins = code_pins(dict(CODES, tap=-5))
    assert pins[12:18] == bits_of(5, 6) and pins[18] == "vdd"


def test_missing_code_fails():
    codes = dict(CODES)
    del codes["tap"]
    with pytest.raises(KeyError):
        code_pins(codes)


def slice_lines(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("Xslice "))
    return lines[start:]


def test_lane_and_blocks_share_the_code_ties():
    mode = {"pp_ua": 200.0, "ctle": 5, "gain": 2, "divide": 1, "load": 3}
    codes = dict(mode_codes(mode, 79, 11), fibre="long", pp_ua=200.0, clock_phase_ps=100.0)
    block = slice_lines(pulse.run_text("long", mode, 11, "Pulse run"))
    assert slice_lines(transient.prbs_text(codes, [0, 1, 1, 0], 4e-9, "Lane run")) == block
    assert slice_lines(transient.op_text(codes, "Operating point run")) == block


def test_lane_run_file_places_the_clock_phase():
    codes = dict(CODES, fibre="long", pp_ua=200, clock_phase_ps=161)
    text = transient.prbs_text(codes, [0, 1, 1, 0], 4e-9, "Lane run")
    delay = re.search(r"^\.param clock_delay=(\S+)$", text, re.MULTILINE).group(1)
    source = next(line for line in (ROOT / "bench" / "slice_clocks.inc").read_text().splitlines()
                  if line.startswith("Vck0 "))
    clock = source.replace("{vdd}", "1.2").replace("{clock_delay}", delay)
    assert "pulse(0 1.2 136.000p 50p 50p 575p 1250p)" in clock
    assert ".param pp=200u" in text and "Xchannel bits x channel_long" in text
    deck = (ROOT / "bench" / "slice_lane.sp").read_text().splitlines()
    assert ".include bench/slice_clocks.inc" in deck and "Xpd x pad pdbias photodiode pp={pp}" in deck


def test_slice_instance_ties_every_port():
    text = slice_instance(CODES)
    first = text.split("\nXload")[0]
    nodes = first.replace("\n+", " ").split()[1:-1]
    slice_ports = (ROOT / "spice" / "slice.sp").read_text().split(".subckt slice")[1].split("\n\n")[0]
    ports = slice_ports.replace("\n+", " ").split()
    assert len(nodes) == len(ports)
