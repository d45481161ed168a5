* Slicer sampling instant
.include bench/corners/typical.inc
.include spice/slicer.sp
.include spice/thermo.sp
.include spice/clkbuf.sp
.include bench/runs/slicer_sampling.inc

* supplies
Vclk vclk 0 {vdd}
Vsl vsl 0 {vdd}

* bench clocks and clock buffer with its loads
Vc0 c0 0 pulse(0 {vdd} 100p 50p 50p 575p 1.25n)
Vc1 c1 0 pulse({vdd} 0 100p 50p 50p 575p 1.25n)
Rc0 c0 ck0 50
Rc1 c1 ck180 50
Xclk ck0 ck180 cke cko ckd vclk 0 clkbuf
Xlce cke 0 cparasitic c=22f
Xlco cko 0 cparasitic c=22f
Xlcd ckd 0 cparasitic c=10f

* Steps of 10 ps at the pins through 50 ohm. The weight before the step time t is
* W, so a step from -a to +b flips the decision where W(t) = b / (a + b).
Vcm cm 0 {input_cm}

* slicer a at 10% and b at 50% on cke
Vsa sa 0 pulse(0 0 0 10p 10p 10n 20n)
Epa pas 0 vol='v(cm)+v(sa)/2'
Ena nas 0 vol='v(cm)-v(sa)/2'
Rpa pas pa 50
Rna nas na 50
Xa pa na 0 0 0 0 0 0 0 0 cke outa outba vsl 0 slicer
Xlqa outa 0 cparasitic c=8f
Xlqba outba 0 cparasitic c=8f
Vsb sb 0 pulse(0 0 0 10p 10p 10n 20n)
Epb pbs 0 vol='v(cm)+v(sb)/2'
Enb nbs 0 vol='v(cm)-v(sb)/2'
Rpb pbs pb 50
Rnb nbs nb 50
Xb pb nb 0 0 0 0 0 0 0 0 cke outb outbb vsl 0 slicer
Xlqb outb 0 cparasitic c=8f
Xlqbb outbb 0 cparasitic c=8f

* slicer c at 90% on cko, and d as the load of that phase
Vsc sc 0 pulse(0 0 0 10p 10p 10n 20n)
Epc pcs 0 vol='v(cm)+v(sc)/2'
Enc ncs 0 vol='v(cm)-v(sc)/2'
Rpc pcs pc 50
Rnc ncs nc 50
Xc pc nc 0 0 0 0 0 0 0 0 cko outc outbc vsl 0 slicer
Xlqc outc 0 cparasitic c=8f
Xlqbc outbc 0 cparasitic c=8f
Vsd sd 0 pulse(0 0 0 10p 10p 10n 20n)
Epd pds 0 vol='v(cm)+v(sd)/2'
End nds 0 vol='v(cm)-v(sd)/2'
Rpd pds pd 50
Rnd nds nd 50
Xd pd nd 0 0 0 0 0 0 0 0 cko outd outbd vsl 0 slicer
Xlqd outd 0 cparasitic c=8f
Xlqbd outbd 0 cparasitic c=8f

.options noopiter
.csparam vdd={vdd}

.control
set noaskquit
let half = vdd / 2

* search each step time from the second bench clock edge, 1.375 ns
let edge = 1.375n
let lo_a = edge
let hi_a = edge + search_window
let lo_b = lo_a
let hi_b = hi_a
let lo_c = lo_a + 625p
let hi_c = hi_a + 625p
let k = 0
while k < search_steps
  let mid_a = (lo_a + hi_a) / 2
  let mid_b = (lo_b + hi_b) / 2
  let mid_c = (lo_c + hi_c) / 2
  alter @vsa[pulse] = [ -45m 50m $&mid_a 10p 10p 10n 20n ]
  alter @vsb[pulse] = [ -20m 40m $&mid_b 10p 10p 10n 20n ]
  alter @vsc[pulse] = [ -5m 50m $&mid_c 10p 10p 10n 20n ]
  tran 5p 2.625n
  let qa = -10
  let qb = -10
  let qc = -10
  meas tran qa find v(outa) at=1.925n
  meas tran qb find v(outb) at=1.925n
  meas tran qc find v(outc) at=2.55n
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
  if $qa_text > half
    let lo_a = mid_a
  else
    let hi_a = mid_a
  end
  if $qb_text > half
    let lo_b = mid_b
  else
    let hi_b = mid_b
  end
  if $qc_text > half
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
let search_a_ps = ((lo_a + hi_a) / 2 - edge) * 1e12
let search_b_ps = ((lo_b + hi_b) / 2 - edge) * 1e12
let search_c_ps = ((lo_c + hi_c) / 2 - edge - 625p) * 1e12
echo "search_a_ps = $&search_a_ps"
echo "search_b_ps = $&search_b_ps"
echo "search_c_ps = $&search_c_ps"
set ta_text = "$&t_a"
set tb_text = "$&t_b"
set tc_text = "$&t_c"
tran 2p 2.3n
meas tran bench_edge when v(ck0)=$&half rise=2
meas tran pin_edge when v(cke)=$&half rise=2
meas tran pin_odd when v(cko)=$&half rise=2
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
