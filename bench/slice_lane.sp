* Slice PRBS lane run
.include bench/corners/typical.inc
.include spice/pad_esd.sp
.include spice/tia.sp
.include spice/divider.sp
.include spice/bias.sp
.include spice/rdac.sp
.include spice/ctle_stage.sp
.include spice/summer.sp
.include spice/slicer.sp
.include spice/thermo.sp
.include spice/clkbuf.sp
.include spice/clkdiv.sp
.include spice/deser.sp
.include spice/afe.sp
.include spice/dfe.sp
.include spice/slice.sp
.include bench/photodiode.sp
.include sg13g2_stdcell.spice
.include bench/slice_bench.inc
.include bench/channel_long.sp
.include bench/channel_short.sp

* channel source resistance and photodiode
Rbits bitsrc bits 50
Xpd x pad pdbias photodiode pp={pp}

.include bench/slice_clocks.inc

* PRBS7 light, the fibre and the slice at the lane's codes
.include bench/runs/slice_lane.inc

.options klu
.tran 5p {stop} 0 20p

.control
save v(ck0) v(ck180) v(ck200) v(xslice.xdfe.sume_p) v(xslice.xdfe.sume_n)
+ v(xslice.xdfe.sumo_p) v(xslice.xdfe.sumo_n) v(xslice.xafe.tia_out) v(xslice.xafe.rep_out)
+ v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) i(vdd)
run
let isupply = -i(vdd)
let even = v(xslice.xdfe.sume_p) - v(xslice.xdfe.sume_n)
let odd = v(xslice.xdfe.sumo_p) - v(xslice.xdfe.sumo_n)
let tiaout = v(xslice.xafe.tia_out)
let repout = v(xslice.xafe.rep_out)
let clock0 = v(ck0)
let clock180 = v(ck180)
let word = v(ck200)
let q0 = v(dq0)
let q1 = v(dq1)
let q2 = v(dq2)
let q3 = v(dq3)
let q4 = v(dq4)
let q5 = v(dq5)
let q6 = v(dq6)
let q7 = v(dq7)
wrdata lane.dat isupply even odd tiaout repout clock0 clock180 word q0 q1 q2 q3 q4 q5 q6 q7
.endc
.end
