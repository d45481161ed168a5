"""Finger lists of the cold deck"""

import subprocess
import sys
from pathlib import Path

from bench import fingers

ROOT = Path(__file__).resolve().parents[1]
ROLES = ["m1:sg13_lv_nmos:vb:out:in", "follower_sink:sg13_lv_nmos:isinkf:g2:vss"]

# Fingers as the extraction writes them, one drawn the other way round, one continued, and a
# second definition that ngspice ignores
EXTRACTED = """* extracted
.subckt tia in out vb isink isinkf vdd vss
X0 g2 out vdd vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X4 g2 isinkf vss vss sg13_lv_nmos w=3u l=0.5u
X7 vdd s2 vss rsil l=46u w=0.5u
X8 out vb in vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X17 in vb out vss sg13_lv_nmos
+ ad=0.38p w=2u l=0.13u
X32 vss isinkf g2 vss sg13_lv_nmos w=3u l=0.5u
.ends
.subckt tia in out vb isink isinkf vdd vss
X99 out vb in vss sg13_lv_nmos w=2u l=0.13u
.ends
"""


def lists(netlist, tmp_path, roles=ROLES):
    script = tmp_path / "fingers.cir"
    done = subprocess.run([sys.executable, str(ROOT / "bench/fingers.py"), str(netlist), "tia", "xtia", str(script), *roles],
                          capture_output=True, text=True)
    print(done.stdout, end="")
    return done, script


def test_schematic(tmp_path):
    done, script = lists(ROOT / "spice/tia.sp", tmp_path)
    assert done.returncode == 0
    lines = script.read_text().splitlines()
    assert lines[0] == "*ng_script"
    assert "set m1_fingers = ( n.xtia.xm1.nsg13_lv_nmos )" in lines
    assert "set follower_sink_fingers = ( n.xtia.xmfs.nsg13_lv_nmos )" in lines


def test_extracted(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    done, script = lists(netlist, tmp_path)
    assert done.returncode == 0
    lines = script.read_text().splitlines()
    assert "set m1_fingers = ( n.xtia.x8.nsg13_lv_nmos n.xtia.x17.nsg13_lv_nmos )" in lines
    assert "set follower_sink_fingers = ( n.xtia.x4.nsg13_lv_nmos n.xtia.x32.nsg13_lv_nmos )" in lines


def test_missing_role(tmp_path):
    script = tmp_path / "fingers.cir"
    script.write_text("stale\n")
    done, script = lists(ROOT / "spice/tia.sp", tmp_path, ["m1:sg13_lv_nmos:vb:out:vss"])
    assert done.returncode == 1
    assert done.stdout.startswith("Error: ")
    assert not script.exists()


def test_comments_and_model():
    body = fingers.subcircuit("* c\n.subckt tia a b\nXM1 out vb in vss sg13_lv_nmos w=1u $ gm1\n.ends\n", "tia")
    assert fingers.fingers(body, "sg13_lv_nmos", "vb", "in", "out") == ["xm1"]
    assert fingers.fingers(body, "sg13_lv_pmos", "vb", "in", "out") == []
