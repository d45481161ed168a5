* Slicer frozen at the start of evaluation
.include bench/corners/typical.inc
.include spice/slicer.sp
.include spice/thermo.sp
.include bench/runs/slicer_frozen.inc

* hold the clock high
Vdd vdd 0 {vdd}
Vck ck 0 {vdd}

* bias the inputs at the summer common mode
Vcm cm 0 {vcm}
Vx cm inp dc 0 ac 1
Vy cm inn 0

* The zero-volt sources hold the stock slicer's inner nets fp and fn, its integrating
* drains, at their level on the clock edge, so no copy of the slicer with them as ports is needed.
Vpre pre 0 {precharge}
Vsp pre xslicer.fp 0
Vsn pre xslicer.fn 0

* take the difference of the drain currents
Hp half 0 Vsp 1
Hn out half Vsn -1

Xslicer inp inn 0 0 0 0 0 0 0 0 ck q qb vdd 0 slicer
XLq q 0 cparasitic c=8f
XLqb qb 0 cparasitic c=8f

.control
* read the input pair's bias
op
let threshold = @n.xslicer.xm1.nsg13_lv_nmos[vth]
let pair_current = i(vsp) + i(vsn)
print threshold pair_current

* write the input-referred density
noise v(out) vx dec 20 1meg 200g
setplot noise1
let density = inoise_spectrum
wrdata density.dat density
.endc
.end
