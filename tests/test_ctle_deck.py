"""Peaking measurement of the ctle deck on a known network"""

from pathlib import Path

import numpy as np
import pytest

from bench import spice

ROOT = Path(__file__).resolve().parents[1]

# Zero-pole network: R1 parallel C1 in series, R2 to ground, two identical stages
R1, C1, R2 = 3e3, 1e-12, 1e3

# Source of the deck: TIA output resistance and capacitance
SOURCE_R, SOURCE_C = 1e3, 60e-15

STANDINS = f"""
.subckt ctle_stage inp inn outp outn rs0 rs1 cs0 cs1 load0 load1 ibias vload vdd vss
Ed d vss inp inn 1
R1 d m {R1}
C1 d m {C1}
B3 d m I = v(d, m) / {R1} * (v(load0, vss) > SWITCH_AT ? 1 : 0)
R2 m vss {R2}
Vcm cm vss 0.8
Ep outp cm m vss 0.5
En outn cm m vss -0.5
Rb ibias vss 25k
Vsp sp vss 0.2
Vsn sn vss 0.2
.ends ctle_stage

.subckt summer inp inn tapp tapn tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero sgain0 sgain1 outp outn ibias vdd vss
Vcm cm vss 0.8
Ep outp cm inp inn 0.5
En outn cm inp inn -0.5
Rb ibias vss 25k
.ends summer
"""


def network_peaking_db(frequency, resistance=R1):
    s = 2j * np.pi * frequency
    branch = resistance / (1 + s * resistance * C1)
    return 20 * np.log10(abs(R2 / (R2 + branch)) / (R2 / (R2 + resistance)))


def source_db(frequency):
    return -20 * np.log10(abs(1 + 2j * np.pi * frequency * SOURCE_R * SOURCE_C))


def deck_with_standins(text, switch_at=2.0):
    """The deck on zero-pole stand-ins whose second branch conductance the load0 bit turns on above switch_at volts.

    With switch_at above the supply the resistor stays out at every load code.
    """
    lines = [line for line in text.splitlines() if not line.startswith(".include spice/")]
    header = (ROOT / "bench" / "corners" / "typical.inc").read_text()
    standins = STANDINS.replace("SWITCH_AT", f"{switch_at:g}")
    return lines[0] + "\n" + header + standins + "\n".join(lines[1:]) + "\n"


def test_peaking_of_two_zero_pole_stages(tmp_path):
    text = (ROOT / "bench" / "ctle.sp").read_text()
    print("test: running bench/ctle.sp on two zero-pole networks")
    result = spice.run(deck_with_standins(text), tmp_path)
    expected = 2 * network_peaking_db(800e6) + source_db(800e6)
    assert expected == pytest.approx(23.15, abs=0.01)
    assert result.measure("peaking_top_db") == pytest.approx(expected, abs=0.05)
    assert result.measure("peaking_bottom_db") == pytest.approx(expected, abs=0.05)
    assert result.measure("dc_gain_db_code15") == pytest.approx(40 * np.log10(0.25), abs=0.05)


@pytest.mark.parametrize("reversed_switch", [False, True])
def test_worst_peaking_over_the_load_codes_in_either_order(tmp_path, reversed_switch):
    """The second conductance halves the branch at load0 high, or at load0 low when reversed, so
    the lower peaking falls on odd load codes in one case and on even ones in the other."""
    deck = deck_with_standins((ROOT / "bench" / "ctle.sp").read_text(), 0.6)
    if reversed_switch:
        deck = deck.replace("v(load0, vss) > 0.6", "v(load0, vss) < 0.6")
    print(f"test: running bench/ctle.sp with the branch conductance switched, reversed {reversed_switch}")
    result = spice.run(deck, tmp_path)
    # the second stage's load bits are tied high, so it keeps one branch throughout
    full, halved = network_peaking_db(800e6), network_peaking_db(800e6, R1 / 2)
    second = full if reversed_switch else halved
    assert full - halved > 3.0
    assert result.measure("peaking_top_db") == pytest.approx(halved + second + source_db(800e6), abs=0.05)
    assert result.measure("peaking_bottom_db") == pytest.approx(full + second + source_db(800e6), abs=0.05)


def test_deck_fails_without_its_second_stage(tmp_path):
    text = (ROOT / "bench" / "ctle.sp").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("X2 "))
    with pytest.raises(spice.SpiceError):
        spice.run(deck_with_standins(broken), tmp_path)
