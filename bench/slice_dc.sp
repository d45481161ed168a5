* Slice dc run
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

* light as a DC level, with a small-signal current at the pad for .noise
Vx x 0 0
Xpd x pad pdbias photodiode pp={pp}
Iin 0 pad dc 0 ac 1

* rdac and tap magnitude bits on sources
Vrb0 rb0 0 0
Vrb1 rb1 0 0
Vrb2 rb2 0 0
Vrb3 rb3 0 0
Vrb4 rb4 0 0
Vrb5 rb5 0 0
Vrb6 rb6 0 0
Vrb7 rb7 0 0
Vtb0 tb0 0 0
Vtb1 tb1 0 0
Vtb2 tb2 0 0
Vtb3 tb3 0 0
Vtb4 tb4 0 0
Vtb5 tb5 0 0

* clocks, parked at their start values for the operating points
.include bench/slice_clocks.inc

* codes, light and spans of the run, M2's fingers and the slice with its tap sign set
.include bench/runs/slice_dc.inc

.options klu

* Copy the supply under a name of its own, because a vector named vdd would give way to the
* node vdd in every analysis plot
.csparam supply={vdd}

.control
* Sweep the static curve of the slicer input, and M2's current, against light first, at the
* pulse runs' rdac code with the tap off. After the transients and .noise the sweep read a
* flat line.
let code = rdac_mean
let bit = 0
while bit < 8
  let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  alter vrb$&bit dc = level
  let bit = bit + 1
end

* save every node and M2's fingers
save all
foreach finger $feedback
  save @n.xslice.xafe.xtia.{$finger}.nsg13_lv_pmos[ids]
end

dc vx $&curve_start $&curve_stop $&curve_step
let even = v(xslice.xdfe.sume_p) - v(xslice.xdfe.sume_n)
let odd = v(xslice.xdfe.sumo_p) - v(xslice.xdfe.sumo_n)

* name M2 finger currents
set currents = ( )
let index = 0
foreach finger $feedback
  let m2_$&index = @n.xslice.xafe.xtia.{$finger}.nsg13_lv_pmos[ids]
  set currents = ( $currents m2_$&index )
  let index = index + 1
end

wrdata curve.dat even odd $currents
destroy all
save all

* set the first code
let code = rdac_first
let bit = 0
while bit < 8
  let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  alter vrb$&bit dc = level
  let bit = bit + 1
end

* solve at the first code
op
let code0 = rdac_first
let sweep0 = v(xslice.xdfe.sume_p) - v(xslice.xdfe.sume_n)
let other0 = v(xslice.xdfe.sumo_p) - v(xslice.xdfe.sumo_n)
print code0 sweep0 other0

* set the last code
let code = rdac_last
let bit = 0
while bit < 8
  let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  alter vrb$&bit dc = level
  let bit = bit + 1
end

* Take the last code and the light step from one two-point light sweep. Its second point
* starts from the first one's solution instead of another round of gmin stepping.
dc vx 0 $&light_step $&light_step
let steps = v(xslice.xdfe.sume_p) - v(xslice.xdfe.sume_n)
let others = v(xslice.xdfe.sumo_p) - v(xslice.xdfe.sumo_n)
let code1 = rdac_last
let sweep1 = steps[0]
let other1 = others[0]
let lit = steps[1]
print code1 sweep1 other1
print lit

* set the first code and some light
let code = rdac_first
let bit = 0
while bit < 8
  let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  alter vrb$&bit dc = level
  let bit = bit + 1
end
alter vx dc = tap_light

* Run the clocks for a few cycles at the first code with some light, where
* every decision is a one, without and with the tap. The tap runs with its
* sign bit set, so it reinforces the ones rather than fighting them. The
* summer output then sits near a one level, because the tap's step shrinks
* there as the main pair leaves saturation.
let tap = 0
foreach state off on
  let bit = 0
  while bit < 6
    let level = supply * (floor(tap / 2^bit) - 2 * floor(tap / 2^(bit + 1)))
    alter vtb$&bit dc = level
    let bit = bit + 1
  end

  tran 5p $&tap_stop 0 20p
  let even = v(xslice.xdfe.sume_p) - v(xslice.xdfe.sume_n)
  let odd = v(xslice.xdfe.sumo_p) - v(xslice.xdfe.sumo_n)
  let steereven = v(xslice.d1)
  let steerodd = v(xslice.d0)

  * average the last two UI
  let window = tap_stop - 2 * 625p
  meas tran even$state avg even from=$&window to=$&tap_stop
  meas tran odd$state avg odd from=$&window to=$&tap_stop
  meas tran steereven$state avg steereven from=$&window to=$&tap_stop
  meas tran steerodd$state avg steerodd from=$&window to=$&tap_stop
  let tap = tap_code
end

* clear the tap and light
let bit = 0
while bit < 6
  alter vtb$&bit dc = 0
  let bit = bit + 1
end
alter vx dc = 0

* set the mean code and light
let code = rdac_mean
let bit = 0
while bit < 8
  let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  alter vrb$&bit dc = level
  let bit = bit + 1
end
alter vx dc = 0.5

* Run the noise at the mean light and code on the sparse solver, because ngspice's .noise
* does not run on KLU, which runs the other analyses here about 30% faster
option sparse
noise v(xslice.xdfe.sume_p, xslice.xdfe.sume_n) iin dec 20 $&noise_start $&noise_stop
setplot previous
wrdata noise.dat onoise_spectrum
.endc
.end
