* Slice pulse run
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

* one bit of light, the fibre and the slice at the run's codes
.include bench/runs/slice_pulse.inc

.options klu
.tran 5p {stop} 0 {step}

.control
save v(xslice.xdfe.sume_p) v(xslice.xdfe.sume_n) v(xslice.xdfe.sumo_p) v(xslice.xdfe.sumo_n) v(xslice.d0) v(xslice.d1)
run
let even = v(xslice.xdfe.sume_p) - v(xslice.xdfe.sume_n)
let odd = v(xslice.xdfe.sumo_p) - v(xslice.xdfe.sumo_n)
let steereven = v(xslice.d1)
let steerodd = v(xslice.d0)
wrdata pulse.dat even odd steereven steerodd
.endc
.end
