#!/usr/bin/env python3
"""Slicer, clock buffer and summer block runs"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import spice  # noqa: E402
from model.measure import crossings  # noqa: E402

PERIOD = 1.25e-9
CLOCK_START = 100e-12
TAP_CODE = 44
CTLE_CODE = 9
GAIN_CODE = 2
KICK_CODE = 64
KICK_RECORDS = ("kick_near.dat", "kick_far.dat")
LSB_CODE = 64
SLICER_MV = 5.0

# Search the sampling points over 400 ps from the second bench clock edge in 10 halvings. The
# window keeps the 0.39 ps cells of a search from 300 ps before the edge to 500 ps after it in 11,
# and the figures at the second edge agree with those at the third within 0.01 ps.
SAMPLING_EDGE = 2
SEARCH_WINDOW = 400e-12
SEARCH_STEPS = 10

# Search the threshold at the summer input with +64 between 0 and 0.15 V and -64 between -0.15 V
# and 0, in 9 halvings. These keep the 0.29 mV cells of a search over +-0.3 V in 11 halvings, whose
# first two always ended there. The threshold search and the kicks stay on the third clock edge,
# because at the second the thresholds still sat 1.6 to 3 mV away.
THRESHOLD_REACH = 0.15
THRESHOLD_STEPS = 9

DECISION_V = 0.1
CELLS = ("slicer", "thermo", "clkbuf", "summer", "ctle_stage")

CORNERS = {
    "typical": dict(mos="tt", res="typ", cap="typ", dio="tt", temp=27, vdd=1.2),
    "slow": dict(mos="ss", res="wcs", cap="wcs", dio="ss", temp=100, vdd=1.14),
    "fast": dict(mos="ff", res="bcs", cap="bcs", dio="ff", temp=0, vdd=1.26),
}


class BlockError(RuntimeError):
    pass


def code_levels(code, vdd, signed=True):
    """Levels of an 8-bit two's complement code, LSB first."""
    if signed and not -128 <= code <= 127:
        raise ValueError(f"threshold code {code} is outside -128..127")
    value = code & 0xFF
    return [vdd if value >> bit & 1 else 0.0 for bit in range(8)]


def tap_levels(code, vdd):
    """Levels of the summer's tap0 to tap6 for a sign and magnitude code."""
    if not -63 <= code <= 63:
        raise ValueError(f"tap code {code} is outside -63..63")
    bits = [vdd if abs(code) >> bit & 1 else 0.0 for bit in range(6)]
    return bits + [vdd if code < 0 else 0.0]


def circuit(header, netlist, vdd, codes, tap, looped=True):
    """Clock buffer, the four summers on CTLE-like sources at the long fibre's gain code, four slicers and their loads."""
    lines = [f"""* Slicer block run
.include {header}
.include {netlist}

* supplies, one a block
Vclk vclk 0 {vdd}
Vsl vsl 0 {vdd}
Vsum vsum 0 {vdd}
Vref vbias 0 {vdd}

* bench clocks, 800 MHz complementary with 50 ps edges through 50 ohm
Vc0 c0 0 pulse(0 {vdd} {CLOCK_START} 50p 50p 575p {PERIOD})
Vc1 c1 0 pulse({vdd} 0 {CLOCK_START} 50p 50p 575p {PERIOD})
Rc0 c0 ck0 50
Rc1 c1 ck180 50
Xclk ck0 ck180 cke cko ckd vclk 0 clkbuf

* two deserialiser clock inputs and route on each phase, clkdiv on ckd
Xlce cke 0 cparasitic c=22f
Xlco cko 0 cparasitic c=22f
Xlcd ckd 0 cparasitic c=10f

* quiet CTLE output at code {CTLE_CODE}, whose level the signal sources follow
Vtia tia 0 0.65
Rtiap tia tiap 1k
Rtian tia tian 1k
Ictle vbias ictle 20u
Xctle tiap tian ctlp ctln 0 vbias vbias 0 vbias vbias ictle vbias vbias 0 ctle_stage

* summer inputs: CTLE level plus a differential signal, through the CTLE's own load resistor
Vde de1 0 0
Vdo do1 0 0
Vtge de de1 pulse(0 0 0 20p 20p 1n 2n)
Vtgo do do1 pulse(0 0 0 20p 20p 1n 2n)
Epe epe 0 vol='(v(ctlp)+v(ctln))/2+v(de)/2'
Ene ene 0 vol='(v(ctlp)+v(ctln))/2-v(de)/2'
Epo epo 0 vol='(v(ctlp)+v(ctln))/2+v(do)/2'
Eno eno 0 vol='(v(ctlp)+v(ctln))/2-v(do)/2'
Xrpe epe ine_p 0 rsil w=0.5u l=85u
Xrne ene ine_n 0 rsil w=0.5u l=85u
Xrpo epo ino_p 0 rsil w=0.5u l=85u
Xrno eno ino_n 0 rsil w=0.5u l=85u
Xcpe ine_p 0 cparasitic c=20f
Xcne ine_n 0 cparasitic c=20f
Xcpo ino_p 0 cparasitic c=20f
Xcno ino_n 0 cparasitic c=20f

* summer bias currents as the bias block delivers them
Ise vbias ibe 20u
Iso vbias ibo 20u
"""]

    # tap codes
    levels = tap_levels(tap, vdd)
    for bit, level in enumerate(levels):
        lines.append(f"Vtap{bit} tap{bit} 0 {level}")
    lines.append("Vzero zero 0 0")
    lines.append("")

    # even summers with a balanced tap, odd summers tapped by d0 unless the halves must stay apart
    taps = " ".join(f"tap{bit}" for bit in range(7))
    gain = " ".join("vsum" if GAIN_CODE >> bit & 1 else "0" for bit in range(2))
    odd_tap = "d0 d0b" if looped else "vsum vsum"
    lines.append(f"Xsume ine_p ine_n vsum vsum {taps} zero {gain} sume_p sume_n ibe vsum 0 summer")
    lines.append(f"Xerre ine_p ine_n vsum vsum {taps} zero {gain} erre_p erre_n ibe vsum 0 summer")
    lines.append(f"Xsumo ino_p ino_n {odd_tap} {taps} zero {gain} sumo_p sumo_n ibo vsum 0 summer")
    lines.append(f"Xerro ino_p ino_n {odd_tap} {taps} zero {gain} erro_p erro_n ibo vsum 0 summer")
    lines.append("")

    # threshold codes and slicers
    for name, code in codes.items():
        for bit, level in enumerate(code_levels(code, vdd)):
            lines.append(f"V{name}t{bit} {name}t{bit} 0 {level}")
    for name, summer, clock in (("d0", "sume", "cke"), ("e0", "erre", "cke"),
                                ("d1", "sumo", "cko"), ("e1", "erro", "cko")):
        pins = " ".join(f"{name}t{bit}" for bit in range(8))
        lines.append(f"X{name} {summer}_p {summer}_n {pins} {clock} {name} {name}b vsl 0 slicer")
    lines.append("""
* deserialiser inputs and route on every output, tap gates of the other half on d1
Xld0 d0 0 cparasitic c=3f
Xld0b d0b 0 cparasitic c=3f
Xle0 e0 0 cparasitic c=3f
Xle0b e0b 0 cparasitic c=3f
Xld1 d1 0 cparasitic c=9f
Xld1b d1b 0 cparasitic c=9f
Xle1 e1 0 cparasitic c=3f
Xle1b e1b 0 cparasitic c=3f

* skip the plain Newton attempt, which never converged here
.options noopiter
""")
    return "\n".join(lines)


def edge_time(n):
    """Approximate time of the n-th rising bench clock edge, n from 1."""
    return CLOCK_START + 25e-12 + (n - 1) * PERIOD


def kick_block(case, level, slicer, half, late=None, record=None):
    """Kickback on the even data summer's output at a steady input (level in V at the slicer pins).

    The kick counts from the clock edge to the decision of slicer, and with late also to that
    slicer's decision. With record the input, the slicer's split and the clock go to that file.
    """
    late_lines = "" if late is None else f"""
let latesplit = abs(v(x{late}.sn) - v(x{late}.sp))
meas tran latedecide when latesplit={DECISION_V} rise=1 td=$&kedge
meas tran klmax max kick from=$&kedge to=$&latedecide
meas tran klmin min kick from=$&kedge to=$&latedecide
let late_mv = max(abs(klmax), abs(klmin)) * 1000
let late_ps = (latedecide - kedge) * 1e12
echo "kick_{case}_late_mv = $&late_mv"
echo "kick_{case}_late_decision_ps = $&late_ps"
"""
    record_lines = "" if record is None else f"""let clock = v(cke)
wrdata {record} indiff split clock
"""
    return f"""
* kickback, {case} input
let level = {level} / $gain_text
alter vde dc = $&level
tran 2p {edge_time(3) + PERIOD / 2 + 0.25e-9}
let indiff = v(sume_p) - v(sume_n)
let split = abs(v(x{slicer}.sn) - v(x{slicer}.sp))
meas tran kedge when v(cke)={half} rise=3
meas tran kbase find indiff at=$&kedge
let kick = indiff - kbase
meas tran decide when split={DECISION_V} rise=1 td=$&kedge
meas tran kmax max kick from=$&kedge to=$&decide
meas tran kmin min kick from=$&kedge to=$&decide
let kend = kedge + {PERIOD / 2}
meas tran kpmax max kick from=$&kedge to=$&kend
meas tran kpmin min kick from=$&kedge to=$&kend
if abs(kpmax) > abs(kpmin)
  let khalf = kpmax / 2
else
  let khalf = kpmin / 2
end
meas tran kland when kick=$&khalf cross=1 td=$&kedge
let kick_mv = max(abs(kmax), abs(kmin)) * 1000
let peak_mv = max(abs(kpmax), abs(kpmin)) * 1000
let lead_ps = (decide - kland) * 1e12
let decide_ps = (decide - kedge) * 1e12
let input_mv = kbase * 1000
echo "kick_{case}_mv = $&kick_mv"
echo "kick_{case}_peak_mv = $&peak_mv"
echo "kick_{case}_lead_ps = $&lead_ps"
echo "kick_{case}_decision_ps = $&decide_ps"
echo "kick_{case}_input_mv = $&input_mv"
{late_lines}{record_lines}destroy all
"""


def timing_deck(header, netlist, vdd, dlev_level):
    """Gain, tap loop, clock to q, supply currents and kickback."""
    codes = {"d0": 0, "e0": KICK_CODE, "d1": 0, "e1": KICK_CODE}
    far = "\n".join(f"alter ve0t{bit} dc={level}" for bit, level in enumerate(code_levels(-KICK_CODE, vdd)))
    half = vdd / 2
    toggle = edge_time(1) + 0.6e-9
    stop = edge_time(5) + 0.15e-9
    return circuit(header, netlist, vdd, codes, TAP_CODE) + f"""
.control
set noaskquit

* small-signal gain of the even summer from its source
op
let cm_mv = (v(sume_p) + v(sume_n)) / 2 * 1000
let base_mv = (v(sume_p) - v(sume_n)) * 1000
echo "summer_cm_mv = $&cm_mv"
set base_text = "$&base_mv"
alter vde dc = 0.01
op
let gain = ((v(sume_p) - v(sume_n)) * 1000 - $base_text) / 10
echo "summer_gain = $&gain"
set gain_text = "$&gain"
alter vde dc = 0
destroy all

* tap loop with the even slicer input toggling by {SLICER_MV} mV
let amp = {SLICER_MV}e-3 / $gain_text
let namp = -amp
alter @vtge[pulse] = [ $&amp $&namp {toggle} 20p 20p {PERIOD - 20e-12} {2 * PERIOD} ]
tran 2p {stop}
let tapdiff = v(sumo_p) - v(sumo_n)
let indiff = v(sume_p) - v(sume_n)
meas tran edge3 when v(cke)={half} rise=3
meas tran edge4 when v(cke)={half} rise=4
meas tran edge5 when v(cke)={half} rise=5
meas tran bench3 when v(ck0)={half} rise=3
meas tran start3 find tapdiff at=$&edge3
meas tran final3 find tapdiff at=$&edge4
meas tran final4 find tapdiff at=$&edge5
let target3 = start3 + 0.9 * (final3 - start3)
let target4 = final3 + 0.9 * (final4 - final3)
meas tran settle3 when tapdiff=$&target3 cross=1 td=$&edge3
meas tran settle4 when tapdiff=$&target4 cross=1 td=$&edge4
meas tran qrise when v(d0)={half} rise=1 td=$&edge3
meas tran qbfall when v(d0b)={half} fall=1 td=$&edge3
meas tran qfall when v(d0)={half} fall=1 td=$&edge4
meas tran qbrise when v(d0b)={half} rise=1 td=$&edge4
let split = abs(v(xd0.sn) - v(xd0.sp))
meas tran sa_rise when split={half} rise=1 td=$&edge3
meas tran sa_fall when split={half} rise=1 td=$&edge4
meas tran insample find indiff at=$&edge3
meas tran islicer avg i(vsl) from=$&edge3 to=$&edge5
meas tran iclock avg i(vclk) from=$&edge3 to=$&edge5
meas tran isummer avg i(vsum) from=$&edge3 to=$&edge5
let tap_loop_rise_ps = (settle3 - edge3) * 1e12
let tap_loop_fall_ps = (settle4 - edge4) * 1e12
let tap_step_mv = (final3 - start3) * 1000
let clk_to_q_rise_ps = (max(qrise, qbfall) - edge3) * 1e12
let clk_to_q_fall_ps = (max(qfall, qbrise) - edge4) * 1e12
let strongarm_rise_ps = (sa_rise - edge3) * 1e12
let strongarm_fall_ps = (sa_fall - edge4) * 1e12
let slicer_input_mv = insample * 1000
let clkbuf_delay_ps = (edge3 - bench3) * 1e12
let slicer_ua = -islicer / 4 * 1e6
let clkbuf_ua = -iclock * 1e6
let summer_ua = -isummer / 2 * 1e6
echo "tap_loop_rise_ps = $&tap_loop_rise_ps"
echo "tap_loop_fall_ps = $&tap_loop_fall_ps"
echo "tap_step_mv = $&tap_step_mv"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "strongarm_rise_ps = $&strongarm_rise_ps"
echo "strongarm_fall_ps = $&strongarm_fall_ps"
echo "slicer_input_mv = $&slicer_input_mv"
echo "clkbuf_delay_ps = $&clkbuf_delay_ps"
echo "slicer_ua = $&slicer_ua"
echo "clkbuf_ua = $&clkbuf_ua"
echo "summer_ua = $&summer_ua"
destroy all
alter @vtge[pulse] = [ 0 0 0 20p 20p 1n 2n ]
""" + kick_block("small", f"{SLICER_MV}e-3", "d0", half) + kick_block(
        "dlev", f"{dlev_level}", "d0", half, late="e0", record=KICK_RECORDS[0]) + f"""
* the same input with the error slicer's threshold far below it, so that the error slicer
* decides at once and the data slicer's own kick can be told apart
{far}
""" + kick_block("far", f"{dlev_level}", "d0", half, record=KICK_RECORDS[1]) + """quit 0
.endc
.end
"""


def threshold_deck(header, netlist, vdd, code):
    """Threshold of d0 at +code and of d1 at -code, searched on both halves at once."""
    # Give each companion slicer the same code, so that neither decides early and kicks the other.
    codes = {"d0": code, "e0": code, "d1": -code, "e1": -code}
    half = vdd / 2
    read = edge_time(3) + 0.55e-9
    stop = read + PERIOD / 2
    return circuit(header, netlist, vdd, codes, 0, looped=False) + f"""
.control
set noaskquit
let lo_e = 0
let hi_e = {THRESHOLD_REACH}
let lo_o = -{THRESHOLD_REACH}
let hi_o = 0
let k = 0
while k < {THRESHOLD_STEPS}
  let mid_e = (lo_e + hi_e) / 2
  let mid_o = (lo_o + hi_o) / 2
  alter vde dc = $&mid_e
  alter vdo dc = $&mid_o
  tran 10p {stop}
  let qe = -10
  let qo = -10
  meas tran qe find v(d0) at={read}
  meas tran qo find v(d1) at={read + PERIOD / 2 - 0.05e-9}
  set qe_text = "$&qe"
  set qo_text = "$&qo"
  destroy all
  if $qe_text < -5
    echo "threshold search: no even decision"
    quit 1
  end
  if $qo_text < -5
    echo "threshold search: no odd decision"
    quit 1
  end
  if $qe_text > {half}
    let hi_e = mid_e
  else
    let lo_e = mid_e
  end
  if $qo_text > {half}
    let hi_o = mid_o
  else
    let lo_o = mid_o
  end
  let k = k + 1
end

* slicer input at the found levels, read at the clock edge so that the kick's mean is in it
let mid_e = (lo_e + hi_e) / 2
let mid_o = (lo_o + hi_o) / 2
alter vde dc = $&mid_e
alter vdo dc = $&mid_o
tran 10p {stop}
let diff_e = v(sume_p) - v(sume_n)
let diff_o = v(sumo_p) - v(sumo_n)
let cm_e = (v(sume_p) + v(sume_n)) / 2
meas tran edge_e when v(cke)={half} rise=3
meas tran edge_o when v(cko)={half} rise=3
meas tran level_e find diff_e at=$&edge_e
meas tran level_o find diff_o at=$&edge_o
meas tran level_cm find cm_e at=$&edge_e
let thr_pos_mv = level_e * 1000
let thr_neg_mv = level_o * 1000
let cm_mv = level_cm * 1000
echo "thr_input_e = $&mid_e"
echo "thr_input_o = $&mid_o"
echo "thr_pos_mv = $&thr_pos_mv"
echo "thr_neg_mv = $&thr_neg_mv"
echo "thr_cm_mv = $&cm_mv"
quit 0
.endc
.end
"""


def sampling_deck(header, netlist, vdd, cm):
    """10, 50 and 90% points of the slicer's weight, from steps at its pins."""
    half = vdd / 2
    edge = edge_time(SAMPLING_EDGE)
    lines = [f"""* Slicer sampling instant
.include {header}
.include {netlist}

Vclk vclk 0 {vdd}
Vsl vsl 0 {vdd}
Vc0 c0 0 pulse(0 {vdd} {CLOCK_START} 50p 50p 575p {PERIOD})
Vc1 c1 0 pulse({vdd} 0 {CLOCK_START} 50p 50p 575p {PERIOD})
Rc0 c0 ck0 50
Rc1 c1 ck180 50
Xclk ck0 ck180 cke cko ckd vclk 0 clkbuf
Xlce cke 0 cparasitic c=22f
Xlco cko 0 cparasitic c=22f
Xlcd ckd 0 cparasitic c=10f

* Steps of 10 ps at the pins through 50 ohm. The weight before the step time t is
* W, so a step from -a to +b flips the decision where W(t) = b / (a + b).
Vcm cm 0 {cm}
"""]
    # slicer a: 10%, b: 50% on cke; c: 90% on cko; d: load on cko
    for name, clock in (("a", "cke"), ("b", "cke"), ("c", "cko"), ("d", "cko")):
        lines.append(f"Vs{name} s{name} 0 pulse(0 0 0 10p 10p 10n 20n)")
        lines.append(f"Ep{name} p{name}s 0 vol='v(cm)+v(s{name})/2'")
        lines.append(f"En{name} n{name}s 0 vol='v(cm)-v(s{name})/2'")
        lines.append(f"Rp{name} p{name}s p{name} 50")
        lines.append(f"Rn{name} n{name}s n{name} 50")
        lines.append(f"X{name} p{name} n{name} 0 0 0 0 0 0 0 0 {clock} out{name} outb{name} vsl 0 slicer")
        lines.append(f"Xlq{name} out{name} 0 cparasitic c=8f")
        lines.append(f"Xlqb{name} outb{name} 0 cparasitic c=8f")
    lines.append(f"""
.options noopiter
.control
set noaskquit
let lo_a = {edge}
let hi_a = {edge + SEARCH_WINDOW}
let lo_b = lo_a
let hi_b = hi_a
let lo_c = lo_a + {PERIOD / 2}
let hi_c = hi_a + {PERIOD / 2}
let k = 0
while k < {SEARCH_STEPS}
  let mid_a = (lo_a + hi_a) / 2
  let mid_b = (lo_b + hi_b) / 2
  let mid_c = (lo_c + hi_c) / 2
  alter @vsa[pulse] = [ -45m 50m $&mid_a 10p 10p 10n 20n ]
  alter @vsb[pulse] = [ -20m 40m $&mid_b 10p 10p 10n 20n ]
  alter @vsc[pulse] = [ -5m 50m $&mid_c 10p 10p 10n 20n ]
  tran 5p {edge + PERIOD}
  let qa = -10
  let qb = -10
  let qc = -10
  meas tran qa find v(outa) at={edge + 0.55e-9}
  meas tran qb find v(outb) at={edge + 0.55e-9}
  meas tran qc find v(outc) at={edge + 0.55e-9 + PERIOD / 2}
  set qa_text = "$&qa"
  set qb_text = "$&qb"
  set qc_text = "$&qc"
  destroy all
  if $qa_text < -5
    echo "sampling search: no decision"
    quit 1
  end
  if $qb_text < -5
    echo "sampling search: no decision"
    quit 1
  end
  if $qc_text < -5
    echo "sampling search: no decision"
    quit 1
  end
  if $qa_text > {half}
    let lo_a = mid_a
  else
    let hi_a = mid_a
  end
  if $qb_text > {half}
    let lo_b = mid_b
  else
    let hi_b = mid_b
  end
  if $qc_text > {half}
    let lo_c = mid_c
  else
    let hi_c = mid_c
  end
  let k = k + 1
end

* clock edges at the bench and at the pins
let t_a = (lo_a + hi_a) / 2 + 5p
let t_b = (lo_b + hi_b) / 2 + 5p
let t_c = (lo_c + hi_c) / 2 + 5p
let search_a_ps = ((lo_a + hi_a) / 2 - {edge}) * 1e12
let search_b_ps = ((lo_b + hi_b) / 2 - {edge}) * 1e12
let search_c_ps = ((lo_c + hi_c) / 2 - {edge + PERIOD / 2}) * 1e12
echo "search_a_ps = $&search_a_ps"
echo "search_b_ps = $&search_b_ps"
echo "search_c_ps = $&search_c_ps"
set ta_text = "$&t_a"
set tb_text = "$&t_b"
set tc_text = "$&t_c"
tran 2p {edge + PERIOD / 2 + 0.3e-9}
meas tran bench_edge when v(ck0)={half} rise={SAMPLING_EDGE}
meas tran pin_edge when v(cke)={half} rise={SAMPLING_EDGE}
meas tran pin_odd when v(cko)={half} rise={SAMPLING_EDGE}
let t10 = $ta_text - pin_edge
let t50 = $tb_text - pin_edge
let t90 = $tc_text - pin_odd
let sample_delay_ps = ($tb_text - bench_edge) * 1e12
let aperture_ps = (t90 - t10) * 1e12
let pin_delay_ps = t50 * 1e12
let w10_ps = t10 * 1e12
let w90_ps = t90 * 1e12
echo "sample_delay_ps = $&sample_delay_ps"
echo "aperture_ps = $&aperture_ps"
echo "pin_to_sample_ps = $&pin_delay_ps"
echo "weight10_ps = $&w10_ps"
echo "weight90_ps = $&w90_ps"
quit 0
.endc
.end
""")
    return "\n".join(lines)


def error_kick(near, far, half):
    """Largest change of the data slicer's input that the error decision near dlev makes, in mV.

    near and far are records of the same input with the error slicer near and far from its
    threshold. The change counts from the third clock edge to the data slicer's decision in near.
    """
    near = spice.distinct_times(near, ("indiff", "split", "clock"))
    far = spice.distinct_times(far, ("indiff", "split", "clock"))
    t, t_far = near["time"], far["time"]
    edges = crossings(t, near["clock"], half, "rise")
    if edges.size < 3:
        raise BlockError("the kick record holds fewer than three clock edges")
    edge = edges[2]
    after = (t > edge) & (near["split"] >= DECISION_V)
    if not after.any():
        raise BlockError("the data slicer did not decide in the kick record")
    decide = t[np.argmax(after)]
    window = (t >= edge) & (t <= decide)
    base = np.interp(edge, t_far, far["indiff"]) - np.interp(edge, t, near["indiff"])
    change = near["indiff"][window] - np.interp(t[window], t_far, far["indiff"]) + base
    if not np.all(np.isfinite(change)):
        raise BlockError("the kick records hold a value that is not a finite number")
    return float(np.max(np.abs(change)) * 1e3)


def figure(result, name):
    value = result.measure(name)
    if value != value:
        raise BlockError(f"{name} is not a number in {result.folder}")
    return value


def measure(header, netlist, vdd, folder, loop=True) -> dict:
    """Tap loop, aperture, sampling delay, threshold LSB and kickback at one corner.

    With loop false the tap loop and kickback run, which the model does not use, is left out.
    """
    folder = Path(folder)

    # find the threshold LSB from codes +-{LSB_CODE}
    print("slicer_blocks: threshold search", flush=True)
    result = spice.run(threshold_deck(header, netlist, vdd, LSB_CODE), folder / "threshold")
    for name in ("thr_input_e", "thr_input_o"):
        if not 0.02 * THRESHOLD_REACH < abs(figure(result, name)) < 0.98 * THRESHOLD_REACH:
            raise BlockError(f"the threshold search ended at an edge of its 0 to {THRESHOLD_REACH} V reach")
    thr_pos = figure(result, "thr_pos_mv")
    thr_neg = figure(result, "thr_neg_mv")
    cm = figure(result, "thr_cm_mv") * 1e-3
    lsb = (thr_pos - thr_neg) / (2 * LSB_CODE)
    if not thr_pos > thr_neg:
        raise BlockError(f"threshold at +{LSB_CODE} ({thr_pos:.1f} mV) is not above -{LSB_CODE} ({thr_neg:.1f} mV)")

    # run the tap loop and kickback cases beside the sampling instant and aperture, which is
    # found at the summer's output level
    print("slicer_blocks: " + ("tap loop and kickback, " if loop else "") + "sampling instant and aperture",
          flush=True)
    level = (thr_pos + SLICER_MV) * 1e-3
    with ThreadPoolExecutor(max_workers=2) as pool:
        sampling = pool.submit(spice.run, sampling_deck(header, netlist, vdd, cm), folder / "sampling")
        timing = pool.submit(spice.run, timing_deck(header, netlist, vdd, level), folder / "timing",
                             outputs=KICK_RECORDS) if loop else None
        sampled = sampling.result()
        result = timing.result() if loop else None
    figures = {}
    if loop:
        figures = {name: figure(result, name) for name in (
            "summer_cm_mv", "summer_gain", "tap_loop_rise_ps", "tap_loop_fall_ps", "tap_step_mv",
            "clk_to_q_rise_ps", "clk_to_q_fall_ps", "slicer_input_mv", "clkbuf_delay_ps",
            "slicer_ua", "clkbuf_ua", "summer_ua",
            "kick_small_mv", "kick_small_peak_mv", "kick_small_lead_ps", "kick_small_decision_ps",
            "kick_dlev_peak_mv", "kick_dlev_lead_ps", "kick_dlev_decision_ps",
            "kick_dlev_input_mv", "kick_dlev_late_mv", "kick_dlev_late_decision_ps", "kick_far_mv")}
        figures["kick_dlev_total_mv"] = figure(result, "kick_dlev_mv")
        figures["kick_dlev_mv"] = error_kick(*(result.data[name] for name in KICK_RECORDS), vdd / 2)
        if abs(figures["tap_step_mv"]) < 20:
            raise BlockError(f"the tap stepped by only {figures['tap_step_mv']:.1f} mV")
        figures["tap_loop_ps"] = max(figures["tap_loop_rise_ps"], figures["tap_loop_fall_ps"])
        figures["kick_lead_ps"] = figures["kick_dlev_lead_ps"]
    for name in ("sample_delay_ps", "aperture_ps", "pin_to_sample_ps", "weight10_ps", "weight90_ps"):
        figures[name] = figure(sampled, name)
    for name in ("search_a_ps", "search_b_ps", "search_c_ps"):
        if not 0.01 * SEARCH_WINDOW < figure(sampled, name) * 1e-12 < 0.99 * SEARCH_WINDOW:
            raise BlockError(f"the sampling search ended at an edge of its {SEARCH_WINDOW * 1e12:.0f} ps window")
    if not figures["aperture_ps"] > 0:
        raise BlockError(f"aperture of {figures['aperture_ps']:.1f} ps is not positive")

    figures.update(thr_lsb_mv=lsb, thr_pos_mv=thr_pos, thr_neg_mv=thr_neg, thr_cm_mv=cm * 1e3)
    return figures


def standalone(corner, folder, **overrides):
    """Header and netlist from the design files, for runs outside signoff."""
    setting = dict(CORNERS[corner], **overrides)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(
        f"* {corner}\n"
        f".lib cornerMOSlv.lib mos_{setting['mos']}\n"
        f".lib cornerRES.lib res_{setting['res']}\n"
        f".lib cornerCAP.lib cap_{setting['cap']}\n"
        f".lib cornerDIO.lib dio_{setting['dio']}\n"
        f".temp {setting['temp']}\n"
        f".param vdd={setting['vdd']}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{name}.sp").read_text() + "\n" for name in CELLS))
    return header, netlist, setting["vdd"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--mos", choices=("tt", "ss", "ff"))
    parser.add_argument("--res", choices=("typ", "wcs", "bcs"))
    parser.add_argument("--cap", choices=("typ", "wcs", "bcs"))
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()

    # take the corner from signoff when it runs this as a bench
    if os.environ.get("SIGNOFF_HEADER"):
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        name = os.environ.get("SIGNOFF_CORNER", "signoff")
    else:
        overrides = {key: value for key in ("temp", "vdd", "mos", "res", "cap")
                     if (value := getattr(args, key)) is not None}
        name = args.corner + "".join(f"_{key}{value}" for key, value in overrides.items())
        folder = Path(args.folder or ROOT / "build" / "slicer" / "blocks" / name)
        header, netlist, vdd = standalone(args.corner, folder, **overrides)
    print(f"slicer_blocks: {name}, vdd {vdd} V, in {folder}", flush=True)
    try:
        figures = measure(header, netlist, vdd, folder)
    except (BlockError, spice.SpiceError) as error:
        raise SystemExit(f"slicer_blocks: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
