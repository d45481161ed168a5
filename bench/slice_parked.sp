* Slice parked run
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

* feed the light through 50 ohm and the channel to the photodiode
Rbits bitsrc bits 50
Xpd x pad pdbias photodiode pp={pp}

* park the clocks low, hold the divider in reset and the decisions apart
Vck0 ck0 0 0
Vck180 ck180 0 0
Vrstb rstb 0 0
.ic v(xslice.d0)={vdd} v(xslice.xdfe.d0b)=0 v(xslice.d1)=0 v(xslice.xdfe.d1b)={vdd}

* The run file holds the light's bits, the fibre, the slice at its codes and the stop time.
* Its control lines name M2's fingers, whose names the netlist decides.
.include bench/runs/slice_parked.inc

.options klu
.control
* save stage outputs and pair currents
save v(xslice.xafe.tia_out) v(xslice.xafe.rep_out) v(xslice.xafe.ctle1p) v(xslice.xafe.ctle1n)
save v(xslice.ctlep) v(xslice.ctlen) v(xslice.xdfe.sume_p) v(xslice.xdfe.sume_n)
save v(xslice.xdfe.sumo_p) v(xslice.xdfe.sumo_n)
save @n.xslice.xafe.xctle1.xm1.nsg13_lv_nmos[ids] @n.xslice.xafe.xctle1.xm2.nsg13_lv_nmos[ids]
save @n.xslice.xafe.xctle2.xm1.nsg13_lv_nmos[ids] @n.xslice.xafe.xctle2.xm2.nsg13_lv_nmos[ids]
save @n.xslice.xdfe.xsume.xm1.nsg13_lv_nmos[ids] @n.xslice.xdfe.xsume.xm2.nsg13_lv_nmos[ids]
save @n.xslice.xdfe.xsumo.xm1.nsg13_lv_nmos[ids] @n.xslice.xdfe.xsumo.xm2.nsg13_lv_nmos[ids]
foreach device $feedback
  save @n.xslice.xafe.xtia.{$device}.nsg13_lv_pmos[ids]
end

tran 5p $&stop 0 20p

* name stage outputs
let tia = v(xslice.xafe.tia_out) - v(xslice.xafe.rep_out)
let ctle1 = v(xslice.xafe.ctle1p) - v(xslice.xafe.ctle1n)
let ctle2 = v(xslice.ctlep) - v(xslice.ctlen)
let even = v(xslice.xdfe.sume_p) - v(xslice.xdfe.sume_n)
let odd = v(xslice.xdfe.sumo_p) - v(xslice.xdfe.sumo_n)

* name pair currents
let ctle10_1 = @n.xslice.xafe.xctle1.xm1.nsg13_lv_nmos[ids]
let ctle10_2 = @n.xslice.xafe.xctle1.xm2.nsg13_lv_nmos[ids]
let ctle20_1 = @n.xslice.xafe.xctle2.xm1.nsg13_lv_nmos[ids]
let ctle20_2 = @n.xslice.xafe.xctle2.xm2.nsg13_lv_nmos[ids]
let summer0_1 = @n.xslice.xdfe.xsume.xm1.nsg13_lv_nmos[ids]
let summer0_2 = @n.xslice.xdfe.xsume.xm2.nsg13_lv_nmos[ids]
let summer1_1 = @n.xslice.xdfe.xsumo.xm1.nsg13_lv_nmos[ids]
let summer1_2 = @n.xslice.xdfe.xsumo.xm2.nsg13_lv_nmos[ids]

* name M2 finger currents
set fingers = ( )
let finger = 0
foreach device $feedback
  let m2_$&finger = @n.xslice.xafe.xtia.{$device}.nsg13_lv_pmos[ids]
  set fingers = ( $fingers m2_$&finger )
  let finger = finger + 1
end

wrdata pulse.dat tia ctle1 ctle2 even odd ctle10_1 ctle10_2 ctle20_1 ctle20_2 summer0_1 summer0_2 summer1_1 summer1_2 $fingers
.endc
.end
