* Slice operating point run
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

* photodiode held at the mean light
Vx x 0 0.5
Xpd x pad pdbias photodiode pp={pp}

* clocks parked, divider in reset
Vck0 ck0 0 0
Vck180 ck180 0 {vdd}
Vrstb rstb 0 0
.nodeset v(xslice.d0)={vdd} v(xslice.xdfe.d0b)=0 v(xslice.d1)=0 v(xslice.xdfe.d1b)={vdd}

* slice at the lane's codes
.include bench/runs/slice_op.inc

.control
op
let tiacm = v(xslice.xafe.tia_out)
let repcm = v(xslice.xafe.rep_out)
print tiacm repcm
.endc
.end
