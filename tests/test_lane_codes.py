"""Lane code ties"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("lane", ROOT / "bench" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

CODES = {"rdac": 79, "ctle": 9, "gain": 2, "divide": 2, "load": 1, "tap": 44, "thr_d0": 0, "thr_d1": -1, "thr_e0": 100, "thr_e1": -128}


def test_bits_lsb_first():
    assert lane.bits_of(6, 4) == ["vss", "vdd", "vdd", "vss"]


def test_signed_bits_twos_complement():
    assert lane.bits_of(-1, 8, signed=True) == ["vdd"] * 8
    assert lane.bits_of(-128, 8, signed=True) == ["vss"] * 7 + ["vdd"]
    assert lane.bits_of(127, 8, signed=True) == ["vdd"] * 7 + ["vss"]


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        lane.bits_of(256, 8)
    with pytest.raises(ValueError):
        lane.bits_of(128, 8, signed=True)
    with pytest.raises(ValueError):
        lane.bits_of(-1, 8)


def test_code_pins_follow_slice_port_order():
    pins = lane.code_pins(CODES)
    assert len(pins) == 8 + 4 + 7 + 1 + 2 + 2 + 2 + 32
    assert pins[:8] == lane.bits_of(79, 8)
    assert pins[8:12] == ["vdd", "vss", "vss", "vdd"]
    assert pins[12:18] == lane.bits_of(44, 6) and pins[18] == "vss"
    assert pins[19] == "vss"
    assert pins[20:22] == ["vss", "vdd"]
    assert pins[22:24] == ["vss", "vdd"]
    assert pins[24:26] == ["vdd", "vss"]
    assert pins[26:34] == ["vss"] * 8
    assert pins[34:42] == lane.bits_of(100, 8)
    assert pins[42:50] == ["vdd"] * 8
    assert pins[50:58] == ["vss"] * 7 + ["vdd"]


def test_negative_tap_sets_sign_bit():
    pins = lane.code_pins(dict(CODES, tap=-5))
    assert pins[12:18] == lane.bits_of(5, 6) and pins[18] == "vdd"


def test_missing_code_fails():
    codes = dict(CODES)
    del codes["tap"]
    with pytest.raises(KeyError):
        lane.code_pins(codes)


def test_lane_and_blocks_share_the_code_ties():
    from model import blocks

    assert lane.code_pins(CODES) == blocks.code_pins(CODES)


def test_tran_deck_places_the_clock_phase():
    codes = dict(CODES, fibre="long", pp_ua=200, clock_phase_ps=161)
    deck = lane.tran_deck("header.spice", "cells.spice", 1.2, codes, [0, 1, 1, 0], 4e-9)
    clock = next(line for line in deck.splitlines() if line.startswith("Vck0 "))
    assert "pulse(0 1.2 136.000p 50p 50p 575p 1250p)" in clock
    assert "pp=200u" in deck and "channel_long" in deck


def test_slice_instance_ties_every_port():
    text = lane.slice_instance(CODES)
    first = text.split("\nXload")[0]
    nodes = first.replace("\n+", " ").split()[1:-1]
    slice_ports = (ROOT / "spice" / "slice.sp").read_text().split(".subckt slice")[1].split("\n\n")[0]
    ports = slice_ports.replace("\n+", " ").split()
    assert len(nodes) == len(ports)
