* Slicer and clock buffer design bench

* Swap the corner file for slow.inc or fast.inc to run the other corners.
.include bench/corners/typical.inc
.include spice/clkbuf.sp
.include spice/thermo.sp
.include spice/slicer.sp

* The summer holds its output common mode at 0.75 vdd.
.param vcm={0.75*vdd}
.option noinit

* supplies, split so each block reads its own power
VDDC vddc 0 {vdd}
VDDS vdds 0 {vdd}

* bench clocks, 800 MHz complementary with 50 ps edges
VC0 c0 0 pulse(0 {vdd} 100p 50p 50p 575p 1250p)
VC1 c1 0 pulse({vdd} 0 100p 50p 50p 575p 1250p)
RC0 c0 ck0 50
RC1 c1 ck180 50
XCB ck0 ck180 cke cko ckd vddc 0 clkbuf

* clock loads
* cke carries the slicer below plus a second slicer clock (17 fF), two deserialiser
* clock inputs (12 fF) and wire (10 fF). cko carries the same with both slicers as caps.
XLE cke 0 cparasitic c=39f
XLO cko 0 cparasitic c=56f
XLD ckd 0 cparasitic c=10f

* summer model
* The rsil-loaded summer output is about 1 kohm, and the 10 fF stands for the other
* slicer input and wire. v(d) is the sum of a DC level, a step and a toggle.
VDC d1 0 0
VST d2 d1 pulse(0 0 0 10p 10p 10n 20n)
VTG d d2 pulse(0 0 0 20p 20p 1230p 2500p)
EP srcp 0 vol='vcm+v(d)/2'
EN srcn 0 vol='vcm-v(d)/2'
RP srcp inp 1k
RN srcn inn 1k
XCP inp 0 cparasitic c=10f
XCN inn 0 cparasitic c=10f

* threshold code
V0 thr0 0 0
V1 thr1 0 0
V2 thr2 0 0
V3 thr3 0 0
V4 thr4 0 0
V5 thr5 0 0
V6 thr6 0 0
V7 thr7 0 0

XS inp inn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 cke q qb vdds 0 slicer

* tap pair gate and deserialiser input
XLQ q 0 cparasitic c=8f
XLQB qb 0 cparasitic c=8f

.control
set noaskquit

* operating point
op
let vh = v(vdds)
let halfv = vh/2
let low = 0.2*vh
let high = 0.8*vh
set vdd_text = "$&vh"
set half_text = "$&halfv"
set low_text = "$&low"
set high_text = "$&high"
echo "supply_v = $&vh"
destroy all

* clock-to-q with a 5 mV input that flips sign every cycle
echo "running clock-to-q at +-5 mV"
alter @vtg[pulse] = [ 5m -5m 900p 20p 20p 1230p 2500p ]
tran 2p 6.5n
let dpos = v(xs.sn) - v(xs.sp)
let dneg = v(xs.sp) - v(xs.sn)
let e3 = -1
meas tran e3 when v(cke)=$half_text rise=3
let c3 = -1
meas tran c3 when v(ck0)=$half_text rise=3
let e4 = -1
meas tran e4 when v(cke)=$half_text rise=4
let o3 = -1
meas tran o3 when v(cko)=$half_text rise=3
let k3 = -1
meas tran k3 when v(ck180)=$half_text rise=3
let ef = -1
meas tran ef when v(cke)=$half_text fall=3
let cf = -1
meas tran cf when v(ck0)=$half_text fall=3
let d3 = -1
meas tran d3 when v(ckd)=$half_text rise=3
let sa_p = -1
meas tran sa_p when dpos=$half_text rise=1 td=2.5n
let q_p = -1
meas tran q_p when v(q)=$half_text rise=1 td=2.5n
let qb_p = -1
meas tran qb_p when v(qb)=$half_text fall=1 td=2.5n
let sa_n = -1
meas tran sa_n when dneg=$half_text rise=1 td=3.75n
let q_n = -1
meas tran q_n when v(q)=$half_text fall=1 td=3.75n
let qb_n = -1
meas tran qb_n when v(qb)=$half_text rise=1 td=3.75n
let er_a = -1
meas tran er_a when v(cke)=$low_text rise=3
let er_b = -1
meas tran er_b when v(cke)=$high_text rise=3
let ef_a = -1
meas tran ef_a when v(cke)=$high_text fall=3
let ef_b = -1
meas tran ef_b when v(cke)=$low_text fall=3
let or_a = -1
meas tran or_a when v(cko)=$low_text rise=3
let or_b = -1
meas tran or_b when v(cko)=$high_text rise=3
let is_avg = 1
meas tran is_avg avg i(vdds) from=1.35n to=6.35n
let ic_avg = 1
meas tran ic_avg avg i(vddc) from=1.35n to=6.35n
* A failed measure keeps its sentinel, so count the sentinels.
let fails = (is_avg gt 0) + (ic_avg gt 0)
let fails = fails + (e3 lt 0)
let fails = fails + (c3 lt 0)
let fails = fails + (e4 lt 0)
let fails = fails + (o3 lt 0)
let fails = fails + (k3 lt 0)
let fails = fails + (ef lt 0)
let fails = fails + (cf lt 0)
let fails = fails + (d3 lt 0)
let fails = fails + (sa_p lt 0)
let fails = fails + (q_p lt 0)
let fails = fails + (qb_p lt 0)
let fails = fails + (sa_n lt 0)
let fails = fails + (q_n lt 0)
let fails = fails + (qb_n lt 0)
let fails = fails + (er_a lt 0)
let fails = fails + (er_b lt 0)
let fails = fails + (ef_a lt 0)
let fails = fails + (ef_b lt 0)
let fails = fails + (or_a lt 0)
let fails = fails + (or_b lt 0)
if fails > 0
  echo "clock-to-q: $&fails measures failed"
  quit 1
end
let t = (e3 - c3)*1e12
echo "cke_delay_rise_ps = $&t"
let t = (ef - cf)*1e12
echo "cke_delay_fall_ps = $&t"
let t = (o3 - k3)*1e12
echo "cko_delay_rise_ps = $&t"
let t = ((e3 - c3) - (o3 - k3))*1e12
echo "cke_cko_skew_ps = $&t"
let t = (d3 - c3)*1e12
echo "ckd_delay_ps = $&t"
let t = (er_b - er_a)*1e12
echo "cke_rise_20_80_ps = $&t"
let t = (ef_b - ef_a)*1e12
echo "cke_fall_80_20_ps = $&t"
let t = (or_b - or_a)*1e12
echo "cko_rise_20_80_ps = $&t"
let t = (sa_p - e3)*1e12
echo "strongarm_pos_ps = $&t"
let t = (sa_n - e4)*1e12
echo "strongarm_neg_ps = $&t"
let t = (q_p - sa_p)*1e12
echo "sr_q_rise_ps = $&t"
let t = (qb_p - sa_p)*1e12
echo "sr_qb_fall_ps = $&t"
let t = (q_n - sa_n)*1e12
echo "sr_q_fall_ps = $&t"
let t = (qb_n - sa_n)*1e12
echo "sr_qb_rise_ps = $&t"
let t = ((q_p + qb_p + abs(q_p - qb_p))/2 - e3)*1e12
echo "clk_to_q_pos_ps = $&t"
let t = ((q_n + qb_n + abs(q_n - qb_n))/2 - e4)*1e12
echo "clk_to_q_neg_ps = $&t"
let t = -is_avg*$vdd_text*1e6
echo "slicer_power_uw = $&t"
let t = -is_avg*$vdd_text/800e6*1e15
echo "slicer_energy_fj = $&t"
let t = -ic_avg*$vdd_text*1e6
echo "clkbuf_power_uw = $&t"
destroy all
alter @vtg[pulse] = [ 0 0 0 20p 20p 1230p 2500p ]

* threshold transfer
* Bisect the DC input at each code and read the decision of the third clock edge.
echo "running threshold search"
let levels = vector(13)*0
let n = 0
foreach code -128 -112 -65 -64 -17 -16 -1 0 15 16 63 64 127
  let u = $code
  if u < 0
    let u = u + 256
  end
  let i = 0
  while i < 8
    let rest = floor(u/2)
    let lev = (u - 2*rest)*$vdd_text
    let u = rest
    if i = 0
      alter v0 dc = $&lev
    end
    if i = 1
      alter v1 dc = $&lev
    end
    if i = 2
      alter v2 dc = $&lev
    end
    if i = 3
      alter v3 dc = $&lev
    end
    if i = 4
      alter v4 dc = $&lev
    end
    if i = 5
      alter v5 dc = $&lev
    end
    if i = 6
      alter v6 dc = $&lev
    end
    if i = 7
      alter v7 dc = $&lev
    end
    let i = i + 1
  end
  let lo = -0.5
  let hi = 0.5
  let k = 0
  while k < 12
    let mid = (lo + hi)/2
    alter vdc dc = $&mid
    tran 5p 3.4n
    let qv = -10
    meas tran qv find v(q) at=3.3n
    set q_text = "$&qv"
    destroy all
    if $q_text < -5
      echo "measure failed: decision at code $code"
      quit 1
    end
    if $q_text > $half_text
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let thr = (lo + hi)/2*1000
  echo "code $code threshold_mv $&thr"
  let levels[n] = thr
  let n = n + 1
end
let t = (levels[11] - levels[3])/128
echo "lsb_mv = $&t"
let t = (levels[12] - levels[0])/255
echo "lsb_full_scale_mv = $&t"
let t = levels[0]
echo "threshold_min_mv = $&t"
let t = levels[12]
echo "threshold_max_mv = $&t"
let t = levels[7]
echo "threshold_code0_mv = $&t"
* Count the rising steps between neighbouring codes, 12 when monotone.
let rises = 0
let i = 1
while i < 13
  if levels[i] > levels[i-1]
    let rises = rises + 1
  end
  let i = i + 1
end
echo "monotone_steps = $&rises"
alter vdc dc = 0
alter v0 dc = 0
alter v1 dc = 0
alter v2 dc = 0
alter v3 dc = 0
alter v4 dc = 0
alter v5 dc = 0
alter v6 dc = 0
alter v7 dc = 0

* sampling instant
* Step the input from -20 mV to +20 mV and find the step time that flips the third
* decision. The source resistors are shorted so the step keeps its 10 ps edge at the pins.
echo "running sampling delay search"
alter rp = 1
alter rn = 1
alter vdc dc = -0.02
let lo = 2.2n
let hi = 3.2n
let k = 0
while k < 12
  let mid = (lo + hi)/2
  alter @vst[pulse] = [ 0 40m $&mid 10p 10p 10n 20n ]
  tran 2p 3.9n
  let qv = -10
  meas tran qv find v(q) at=3.8n
  let c3 = -1
  meas tran c3 when v(ck0)=$half_text rise=3
  set q_text = "$&qv"
  set edge_text = "$&c3"
  destroy all
  if $q_text < -5
    echo "measure failed: sampling decision"
    quit 1
  end
  if $edge_text < 0
    echo "measure failed: ck0 edge"
    quit 1
  end
  if $q_text > $half_text
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let t = ((lo + hi)/2 + 5p - $edge_text)*1e12
echo "sample_delay_ps = $&t"
quit 0
.endc

.end
