* Slicer threshold search
.include bench/corners/typical.inc
.include spice/ctle_stage.sp
.include spice/summer.sp
.include spice/slicer.sp
.include spice/thermo.sp
.include spice/clkbuf.sp
.include bench/runs/slicer_threshold.inc
.include bench/slicer_summers.inc

* Leave the odd summers untapped, so that the two halves are searched apart. They sit
* between the two includes, because placed after the latches they renumber the nodes
* and move the -64 threshold by 4 uV.
Xsumo ino_p ino_n vsum vsum tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero 0 vsum sumo_p sumo_n ibo vsum 0 summer
Xerro ino_p ino_n vsum vsum tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero 0 vsum erro_p erro_n ibo vsum 0 summer

.include bench/slicer_latches.inc

.csparam vdd={vdd}

.control
set noaskquit
let half = vdd / 2

* Search d0 above zero and d1 below it, one halving a run. The reach comes in mV, because
* .csparam passes 0.15 one ulp off, which flips the 6-digit rounding of a midpoint in alter.
let lo_e = 0
let hi_e = search_reach_mv / 1000
let lo_o = -hi_e
let hi_o = 0
let k = 0
while k < search_steps
  let mid_e = (lo_e + hi_e) / 2
  let mid_o = (lo_o + hi_o) / 2
  alter vde dc = $&mid_e
  alter vdo dc = $&mid_o
  tran 10p 3.8n
  let qe = -10
  let qo = -10
  meas tran qe find v(d0) at=3.175n
  meas tran qo find v(d1) at=3.75n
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
  if $qe_text > half
    let hi_e = mid_e
  else
    let lo_e = mid_e
  end
  if $qo_text > half
    let hi_o = mid_o
  else
    let lo_o = mid_o
  end
  let k = k + 1
end

* Read the slicer input at the clock edge, so that the mean of the kick is in it.
let mid_e = (lo_e + hi_e) / 2
let mid_o = (lo_o + hi_o) / 2
alter vde dc = $&mid_e
alter vdo dc = $&mid_o
tran 10p 3.8n
let diff_e = v(sume_p) - v(sume_n)
let diff_o = v(sumo_p) - v(sumo_n)
let cm_e = (v(sume_p) + v(sume_n)) / 2
meas tran edge_e when v(cke)=$&half rise=3
meas tran edge_o when v(cko)=$&half rise=3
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
