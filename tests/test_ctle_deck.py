"""Peaking measurement of the ctle deck on a known network"""

from pathlib import Path

import numpy as np
import pytest

from model import spice

ROOT = Path(__file__).resolve().parents[1]

# Zero-pole network: R1 parallel C1 in series, R2 to ground, two identical stages
R1, C1, R2 = 3e3, 1e-12, 1e3

# Source of the deck: TIA output resistance and capacitance
SOURCE_R, SOURCE_C = 1e3, 60e-15

STANDINS = f"""
.subckt ctle_stage inp inn outp outn rs0 rs1 cs0 cs1 ibias vdd vss
Ed d vss inp inn 1
R1 d m {R1}
C1 d m {C1}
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


def network_peaking_db(frequency):
    s = 2j * np.pi * frequency
    branch = R1 / (1 + s * R1 * C1)
    return 20 * np.log10(abs(R2 / (R2 + branch)) / (R2 / (R2 + R1)))


def source_db(frequency):
    return -20 * np.log10(abs(1 + 2j * np.pi * frequency * SOURCE_R * SOURCE_C))


def deck_with_standins(text):
    lines = [line for line in text.splitlines() if not line.startswith(".include spice/")]
    header = (ROOT / "bench" / "corners" / "typical.inc").read_text()
    return lines[0] + "\n" + header + STANDINS + "\n".join(lines[1:]) + "\n"


def test_peaking_of_two_zero_pole_stages(tmp_path):
    text = (ROOT / "bench" / "ctle.sp").read_text()
    print("test: running bench/ctle.sp on two zero-pole networks")
    result = spice.run(deck_with_standins(text), tmp_path)
    expected = 2 * network_peaking_db(800e6) + source_db(800e6)
    assert expected == pytest.approx(23.15, abs=0.01)
    assert result.measure("peaking_top_db") == pytest.approx(expected, abs=0.05)
    assert result.measure("peaking_bottom_db") == pytest.approx(expected, abs=0.05)
    assert result.measure("dc_gain_db_code15") == pytest.approx(40 * np.log10(0.25), abs=0.05)


def test_deck_fails_without_its_second_stage(tmp_path):
    text = (ROOT / "bench" / "ctle.sp").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("X2 "))
    with pytest.raises(spice.SpiceError):
        spice.run(deck_with_standins(broken), tmp_path)
