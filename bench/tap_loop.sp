DFE tap loop through both halves

.include spice/dfe.sp

* supplies
VDD vdd 0 {vdd}
.csparam supply={vdd}
VCLK vclk 0 {vdd}
VREF vref 0 {vdd}

* bench clocks, 800 MHz complementary with 50 ps edges through 50 ohm
VC0 c0 0 pulse(0 {vdd} 100p 50p 50p 575p 1.25n)
VC1 c1 0 pulse({vdd} 0 100p 50p 50p 575p 1.25n)
RC0 c0 ck0 50
RC1 c1 ck180 50
XCLK ck0 ck180 cke cko ckd vclk 0 clkbuf

* two deserialiser clock inputs and route on each phase, clkdiv on ckd
XLCE cke 0 cparasitic c=22f
XLCO cko 0 cparasitic c=22f
XLCD ckd 0 cparasitic c=10f

* quiet CTLE at code 9, whose output level the input sources follow
VTIA tia 0 0.65
RTIAP tia tiap 1k
RTIAN tia tian 1k
ICTLE vref ictle 20u
XCTLE tiap tian ctlp ctln 0 vref vref 0 vref vref ictle vref vref 0 ctle_stage

* Build the input from runs of big bits (pb), which outweigh the tap at every gain code,
* and marginal bits (m1, m2). Each marginal
* run starts a decision event, odd then even, and its level is set in the control
* block so that the deciding slicer sees 5 mV at its clock edge. The input then
* stays flat while the other summer takes the tap. Every bit boundary is placed 250 ps
* after the previous bench clock edge, about 100 ps after that slicer samples at slow,
* instead of midway, so that the input step has settled by the event edge and the
* other summer moves with the tap alone.
VPB pb 0 pwl(0 -1 1605p -1 1645p 0 3480p 0 3520p 1 4730p 1 4770p 0)
VM1 m1 0 pwl(0 0 1605p 0 1645p 1 3480p 1 3520p 0)
VM2 m2 0 pwl(0 0 4730p 0 4770p 1)
VLB lb 0 0.15
VL1 l1 0 0
VL2 l2 0 0
VOFF off 0 0
EDIN din 0 vol='v(pb)*v(lb) + v(m1)*v(l1) + v(m2)*v(l2) + v(off)'

* summer inputs: CTLE level plus the pattern, through the CTLE's own load resistor
EP ep 0 vol='(v(ctlp)+v(ctln))/2 + v(din)/2'
EN en 0 vol='(v(ctlp)+v(ctln))/2 - v(din)/2'
XRP ep inp 0 rsil w=0.5u l=85u
XRN en inn 0 rsil w=0.5u l=85u
XCP inp 0 cparasitic c=20f
XCN inn 0 cparasitic c=20f

* summer bias currents as the bias block delivers them
ISE vref ise 20u
ISO vref iso 20u

* tap magnitude bits, set for each code in the control block, and a positive sign
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0
VT6 t6 0 0
VZERO zero 0 0

* data slicers at code 0, error slicers at code 52
VLO lo 0 0
VHI hi 0 {vdd}

* Start every latch decided at zero, as the first bits will leave it. A latch left
* balanced in the operating point starves the tap DAC, and the summer's common-mode
* loop, with its pole near 1 MHz, then drifts through the whole run.
.ic v(d0)=0 v(xdfe.d0b)={vdd} v(d1)=0 v(xdfe.d1b)={vdd} v(e0)=0 v(xdfe.e0b)={vdd} v(e1)=0 v(xdfe.e1b)={vdd}
.ic v(xdfe.xd1.sp)={vdd} v(xdfe.xd1.sn)=0 v(xdfe.xe1.sp)={vdd} v(xdfe.xe1.sn)=0

XDFE inp inn t0 t1 t2 t3 t4 t5 t6 zero lo hi
+ lo lo lo lo lo lo lo lo
+ lo lo hi lo hi hi lo lo
+ lo lo lo lo lo lo lo lo
+ lo lo hi lo hi hi lo lo
+ cke cko ise iso d0 e0 d1 e1 vdd 0 dfe

* deserialiser inputs and route on each decision
XLD0 d0 0 cparasitic c=3f
XLE0 e0 0 cparasitic c=3f
XLD1 d1 0 cparasitic c=3f
XLE1 e1 0 cparasitic c=3f

.control
set num_threads=1

* Hold the unit suffixes in variables, because ngspice reads $code_ps as one name
set ps = "_ps"
set mv = "_mv"
set worst_loop = 0
set worst_tau = 0
set least_step = 1e6

* Measure at code 5, the smallest tap that the logic trains to on either fibre at any
* corner, and at code 44. A small tap charges the tap pair's common source with little
* current, so its last part settles slowest.
foreach code 5 44
  let bit = 0
  while bit < 6
    let level = supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
    alter vt$&bit dc = level
    let bit = bit + 1
  end

  * Read both summers at the first point of two short runs with the input at -50 and
  * +50 mV. The latches start at zero, so the mean of each pair is the tap's half step
  * with the other half's decision at zero, and the difference gives the summer's gain.
  alter vlb dc = 0
  alter voff dc = -0.05
  tran 10p 20p
  let sume = v(xdfe.sume_p) - v(xdfe.sume_n)
  let sumo = v(xdfe.sumo_p) - v(xdfe.sumo_n)
  meas tran low_even find sume at=0
  meas tran low_odd find sumo at=0
  set low_even = "$&low_even"
  set low_odd = "$&low_odd"
  alter voff dc = 0.05
  tran 10p 20p
  let sume = v(xdfe.sume_p) - v(xdfe.sume_n)
  let sumo = v(xdfe.sumo_p) - v(xdfe.sumo_n)
  meas tran high_even find sume at=0
  meas tran high_odd find sumo at=0
  let gain = (high_even - $low_even) / 0.1
  let tap_even = (high_even + $low_even) / 2
  let tap_odd = (high_odd + $low_odd) / 2
  let half = v(vdd)[0] / 2
  echo "summer_gain_code$code = $&gain"
  set gain = "$&gain"
  set half = "$&half"

  * Aim each marginal run at 10 mV past the other half's tap for a trial. The odd event
  * follows d0 at zero and the even event d1 at one, so their taps have opposite signs.
  * The trial decides every marginal bit as the last pass will, because a decision near
  * 5 mV can go either way until the level is corrected, and a wrong one would change
  * the taps that the correction was read with.
  let level1 = (0.01 - tap_odd) / $gain
  let level2 = (-0.01 + tap_even) / $gain
  set level1 = "$&level1"
  set level2 = "$&level2"
  destroy all
  alter voff dc = 0
  alter vlb dc = 0.15

  * trial pass, then one step on each to 5 mV by the summer's gain
  alter vl1 dc = $level1
  alter vl2 dc = $level2
  tran 10p 5.3n
  let sume = v(xdfe.sume_p) - v(xdfe.sume_n)
  let sumo = v(xdfe.sumo_p) - v(xdfe.sumo_n)
  meas tran edge1 when v(cko)=$half rise=2
  meas tran edge2 when v(cke)=$half rise=5
  meas tran trial1 find sumo at=$&edge1
  meas tran trial2 find sume at=$&edge2
  let level1 = $level1 + (0.005 - trial1) / $gain
  let level2 = $level2 + (-0.005 - trial2) / $gain
  set level1 = "$&level1"
  set level2 = "$&level2"
  destroy all

  * last pass with a 5 mV decision at each event, d1 rising and d0 falling
  alter vl1 dc = $level1
  alter vl2 dc = $level2
  tran 10p 6.5n
  let sume = v(xdfe.sume_p) - v(xdfe.sume_n)
  let sumo = v(xdfe.sumo_p) - v(xdfe.sumo_n)
  meas tran edge1 when v(cko)=$half rise=2
  meas tran edge2 when v(cke)=$half rise=5
  let end1 = edge1 + 1.2n
  let end2 = edge2 + 1.2n
  meas tran input1 find sumo at=$&edge1
  meas tran input2 find sume at=$&edge2
  meas tran q1 when v(d1)=$half rise=1 td=$&edge1
  meas tran q2 when v(d0)=$half fall=1 td=$&edge2

  * other summer from the edge to 50 ps before its own slicers precharge
  meas tran start1 find sume at=$&edge1
  meas tran start2 find sumo at=$&edge2
  meas tran final1 find sume at=$&end1
  meas tran final2 find sumo at=$&end2
  let target1 = start1 + 0.9 * (final1 - start1)
  let target2 = start2 + 0.9 * (final2 - start2)
  meas tran settle1 when sume=$&target1 cross=1 td=$&edge1
  meas tran settle2 when sumo=$&target2 cross=1 td=$&edge2

  * Time the step from half its height to 90%, which gives the summer's time constant as
  * that time over ln 5. The tap switch's edge still lies partly in it, so the figure is an
  * upper bound.
  let early1 = start1 + 0.5 * (final1 - start1)
  let early2 = start2 + 0.5 * (final2 - start2)
  meas tran rise1 when sume=$&early1 cross=1 td=$&edge1
  meas tran rise2 when sumo=$&early2 cross=1 td=$&edge2

  * Sign each step by its decision, so that a tap that subtracts the other half's
  * decision gives a positive step.
  let step_odd = (start1 - final1) * 1000
  let step_even = (final2 - start2) * 1000
  let loop_odd = (settle1 - edge1) * 1e12
  let loop_even = (settle2 - edge2) * 1e12
  let q_odd = (q1 - edge1) * 1e12
  let q_even = (q2 - edge2) * 1e12
  let input_odd = input1 * 1000
  let input_even = input2 * 1000
  let tau_odd = (settle1 - rise1) / ln(5) * 1e12
  let tau_even = (settle2 - rise2) / ln(5) * 1e12
  let summer_tau = max(tau_odd, tau_even)
  let tap_loop = max(loop_odd, loop_even)
  let tap_step = min(step_odd, step_even)
  echo "slicer_input_odd_code$code$mv = $&input_odd"
  echo "slicer_input_even_code$code$mv = $&input_even"
  echo "clk_to_q_odd_code$code$ps = $&q_odd"
  echo "clk_to_q_even_code$code$ps = $&q_even"
  echo "tap_step_odd_code$code$mv = $&step_odd"
  echo "tap_step_even_code$code$mv = $&step_even"
  echo "tap_loop_odd_code$code$ps = $&loop_odd"
  echo "tap_loop_even_code$code$ps = $&loop_even"
  echo "summer_tau_odd_code$code$ps = $&tau_odd"
  echo "summer_tau_even_code$code$ps = $&tau_even"

  * keep the worst over the codes
  let worst_loop = max($worst_loop, tap_loop)
  let worst_tau = max($worst_tau, summer_tau)
  let least_step = min($least_step, tap_step)
  set worst_loop = "$&worst_loop"
  set worst_tau = "$&worst_tau"
  set least_step = "$&least_step"
  destroy all
end

echo "summer_tau_ps = $worst_tau"
echo "tap_step_mv = $least_step"
echo "tap_loop_ps = $worst_loop"
.endc

.end
