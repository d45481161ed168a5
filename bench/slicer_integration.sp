* Slicer integration time
.include bench/corners/typical.inc
.include spice/slicer.sp
.include spice/thermo.sp
.include spice/clkbuf.sp
.include bench/runs/slicer_integration.inc

Vdd vdd 0 {vdd}

* drive the bench clocks into clkbuf
Vck0 c0 0 pulse(0 {vdd} 1e-10 5e-11 5e-11 5.75e-10 1.25e-09)
Vck180 c180 0 pulse({vdd} 0 1e-10 5e-11 5e-11 5.75e-10 1.25e-09)
Rck0 c0 ck0 50
Rck180 c180 ck180 50
Xclock ck0 ck180 cke cko ckd vdd 0 clkbuf

* load the clocks as in the slice
XLe cke 0 cparasitic c=39f
XLo cko 0 cparasitic c=56f
XLd ckd 0 cparasitic c=10f

* hold the inputs 10 mV apart
Vp inp 0 {vcm+0.005}
Vn inn 0 {vcm-0.005}
Xslicer inp inn 0 0 0 0 0 0 0 0 cke q qb vdd 0 slicer
XLq q 0 cparasitic c=8f
XLqb qb 0 cparasitic c=8f

.control
* Stop at 2.6 ns, over half a period after the second rising edge of cke, on which the
* integration time is read.
save v(cke) v(xslicer.fp) v(xslicer.fn)
tran 2p 2.600000e-09

* write the clock and the drain common mode
let clock = v(cke)
let drains = (v(xslicer.fp) + v(xslicer.fn))/2
wrdata integration.dat clock drains
.endc
.end
