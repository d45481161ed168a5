"""Tap loop measurement of the tap_loop deck on known stand-ins"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from bench import spice

ROOT = Path(__file__).resolve().parents[1]

# Stand-in timing: slicer clock edge to q, summer output time constant
CLOCK_TO_Q = 200e-12
TAU = 50e-12
HALF_PERIOD = 625e-12

# Stand-in summer: gain, and half of the tap step at its differential output. With tap
# bit 5 set, as at code 44 and not at code 5, the step and the time constant can be scaled.
GAIN = 1.5
TAP = 0.1

# tap codes that the deck runs
CODES = (5, 44)

# The slicer samples at its clock edge and switches q one line delay later. The
# summer subtracts the tap when tapp is high, through one RC pole. The line is a
# lumped LC ladder, because ngspice's lossless line crashed at random (signal 11)
# over the deck's several transients.
STANDINS = """
.model track sw vt=0 vh=0 ron=10 roff=1e12

.subckt slicer inp inn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 ck q qb vdd vss
Emid mid vss vdd vss 0.5
Ed d vss inp inn 1
Sm d mh mid ck track
Cm mh vss 10f
Eb mb vss mh vss 1
Ss mb sh ck mid track
Cs sh vss 10f
Bq qr vss v={DECISION}
{LINE}
Rt qd vss 50
Eq qx vss qd vss 1
Rq qx q 10
Eqb qbx vss vdd qd 1
Rqb qbx qb 10
Rsp sp vss 1k
Rsn sn vss 1k
.ends slicer

.subckt summer inp inn tapp tapn tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero sgain0 sgain1 outp outn ibias vdd vss
Bx x vss v={GAIN}*(v(inp)-v(inn)) {SIGN} {TAP}*(1+{STEP5}*v(tap5)/v(vdd))*(v(tapp)-v(tapn))/v(vdd)
Br x y i=(v(x)-v(y))/(1k*(1+{TAU5}*v(tap5)/v(vdd)))
Cx y vss {CAP}
Ep outp vss vol='0.9 + v(y)/2'
En outn vss vol='0.9 - v(y)/2'
Rb ibias vss 10k
.ends summer

.subckt clkbuf ck0 ck180 cke cko ckd vdd vss
Ee cke vss ck0 vss 1
Eo cko vss ck180 vss 1
Ed ckd vss ck0 vss 1
.ends clkbuf

.subckt ctle_stage inp inn outp outn rs0 rs1 cs0 cs1 load0 load1 ibias vload vdd vss
Vp outp vss 0.9
Vn outn vss 0.9
Rb ibias vss 10k
.ends ctle_stage
"""


LINE_SECTIONS = 40
LINE_IMPEDANCE = 50.0


def delay_line():
    """CLOCK_TO_Q of 50 ohm line from qr to qd in LINE_SECTIONS LC sections."""
    step = CLOCK_TO_Q / LINE_SECTIONS
    nodes = ["qr"] + [f"ql{index}" for index in range(1, LINE_SECTIONS)] + ["qd"]
    lines = []
    for index in range(LINE_SECTIONS):
        lines.append(f"Lq{index} {nodes[index]} {nodes[index + 1]} {step * LINE_IMPEDANCE:g}")
        lines.append(f"Cq{index} {nodes[index + 1]} vss {step / LINE_IMPEDANCE:g}")
    return "\n".join(lines)


def standins(sign="-", decision="v(vdd)*(0.5+0.5*tanh(v(sh)*2e4))", step44=1.0, tau44=1.0):
    return (STANDINS.replace("{DECISION}", decision).replace("{LINE}", delay_line())
            .replace("{GAIN}", f"{GAIN:g}").replace("{SIGN}", sign).replace("{TAP}", f"{TAP:g}")
            .replace("{STEP5}", f"{step44 - 1:g}").replace("{TAU5}", f"{tau44 - 1:g}")
            .replace("{CAP}", f"{TAU / 1e3:g}"))


def deck_with_standins(dfe, **options):
    """The deck with the typical corner, the stand-in cells and the given dfe netlist."""
    lines = (ROOT / "bench" / "tap_loop.sp").read_text().splitlines()
    if ".include spice/dfe.sp" not in lines:
        raise AssertionError("bench/tap_loop.sp no longer includes spice/dfe.sp")
    body = [f".include {dfe}" if line == ".include spice/dfe.sp" else line for line in lines[1:]]

    # Drop the .ic on the slicers' regenerative nodes, which the stand-ins lack. With the
    # patched dfe that line made ngspice abort in malloc.
    body = [line for line in body if not line.startswith(".ic v(xdfe.xd1.sp)")]
    header = (ROOT / "bench" / "corners" / "typical.inc").read_text()
    return lines[0] + "\n" + header + standins(**options) + "\n".join(body) + "\n"


def expected_loop_ps():
    return (CLOCK_TO_Q + TAU * math.log(10)) * 1e12


def test_known_loop_and_step(tmp_path):
    print("test: running bench/tap_loop.sp on stand-ins with a known loop")
    result = spice.run(deck_with_standins(ROOT / "spice" / "dfe.sp"), tmp_path)
    assert expected_loop_ps() == pytest.approx(315.13, abs=0.01)
    for code in CODES:
        for half in ("odd", "even"):
            assert result.measure(f"tap_loop_{half}_code{code}_ps") == pytest.approx(expected_loop_ps(), abs=5)
            assert result.measure(f"tap_step_{half}_code{code}_mv") == pytest.approx(2 * TAP * 1e3, rel=0.02)
        assert result.measure(f"slicer_input_odd_code{code}_mv") == pytest.approx(5, abs=0.3)
        assert result.measure(f"slicer_input_even_code{code}_mv") == pytest.approx(-5, abs=0.3)
        assert result.measure(f"summer_gain_code{code}") == pytest.approx(GAIN, rel=0.01)
    assert result.measure("tap_loop_ps") == pytest.approx(expected_loop_ps(), abs=5)
    assert result.measure("tap_step_mv") == pytest.approx(2 * TAP * 1e3, rel=0.02)


@pytest.mark.parametrize("step44, tau44", [(0.5, 1.6), (1.5, 0.6)])
def test_worst_code_in_either_order(tmp_path, step44, tau44):
    print(f"test: running bench/tap_loop.sp with code 44's step scaled by {step44} and its time constant by {tau44}")
    result = spice.run(deck_with_standins(ROOT / "spice" / "dfe.sp", step44=step44, tau44=tau44), tmp_path)
    steps = {5: 2 * TAP * 1e3, 44: 2 * TAP * step44 * 1e3}
    loop, step, tau = {}, {}, {}
    for code in CODES:
        halves = ("odd", "even")
        loop[code] = max(result.measure(f"tap_loop_{half}_code{code}_ps") for half in halves)
        step[code] = min(result.measure(f"tap_step_{half}_code{code}_mv") for half in halves)
        tau[code] = max(result.measure(f"summer_tau_{half}_code{code}_ps") for half in halves)
        assert step[code] == pytest.approx(steps[code], rel=0.03)

    # the slower code is the one whose time constant was scaled up
    assert (loop[44] > loop[5] + 20) == (tau44 > 1)
    assert (tau[44] > tau[5]) == (tau44 > 1)
    assert result.measure("tap_loop_ps") == pytest.approx(max(loop.values()), rel=1e-4)
    assert result.measure("tap_step_mv") == pytest.approx(min(step.values()), rel=1e-4)
    assert result.measure("summer_tau_ps") == pytest.approx(max(tau.values()), rel=1e-4)


def test_adding_tap_gives_negative_step(tmp_path):
    print("test: running bench/tap_loop.sp with a tap that adds the decision")
    result = spice.run(deck_with_standins(ROOT / "spice" / "dfe.sp", sign="+"), tmp_path)
    for code in CODES:
        assert result.measure(f"tap_step_odd_code{code}_mv") == pytest.approx(-2 * TAP * 1e3, rel=0.06)
        assert result.measure(f"tap_step_even_code{code}_mv") == pytest.approx(-2 * TAP * 1e3, rel=0.06)
    assert result.measure("tap_step_mv") == pytest.approx(-2 * TAP * 1e3, rel=0.06)


def test_own_half_tap_takes_half_a_period_more(tmp_path):
    print("test: running bench/tap_loop.sp with tests/faults/dfe_tap_own_half.patch applied")
    if shutil.which("patch") is None:
        raise AssertionError("patch is not on PATH")
    copy = tmp_path / "copy"
    (copy / "spice").mkdir(parents=True)
    shutil.copy(ROOT / "spice" / "dfe.sp", copy / "spice" / "dfe.sp")
    patch = ROOT / "tests" / "faults" / "dfe_tap_own_half.patch"
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], check=True)
    result = spice.run(deck_with_standins(copy / "spice" / "dfe.sp"), tmp_path / "run")
    for code in CODES:
        assert result.measure(f"tap_loop_odd_code{code}_ps") == pytest.approx(
            HALF_PERIOD * 1e12 + expected_loop_ps(), abs=8)
    assert result.measure("tap_loop_ps") == pytest.approx(HALF_PERIOD * 1e12 + expected_loop_ps(), abs=8)


def test_slicer_that_never_decides_fails(tmp_path):
    print("test: running bench/tap_loop.sp with slicers stuck at zero")
    with pytest.raises(spice.SpiceError):
        spice.run(deck_with_standins(ROOT / "spice" / "dfe.sp", decision="0"), tmp_path)


def test_deck_without_the_dfe_fails(tmp_path):
    print("test: running bench/tap_loop.sp with an empty dfe netlist")
    empty = tmp_path / "empty.sp"
    empty.write_text("* no dfe\n")
    with pytest.raises(spice.SpiceError):
        spice.run(deck_with_standins(empty), tmp_path / "run")
