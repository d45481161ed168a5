* Slicer decisions on a staircase
.include bench/corners/typical.inc
.include spice/slicer.sp
.include spice/thermo.sp
.include spice/clkbuf.sp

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

* Keep the run file's include after Vcm. It holds the staircase Vstep (step to cm) and the
* noise source Vnoise (noisy to step), and moving them reorders the matrix, which can move the time steps.
Vcm cm 0 {vcm}
.include bench/runs/slicer_staircase.inc

* add the summer output impedance and wire
Rp noisy inp {source_ohm}
Rn cm inn {source_ohm}
XCp inp 0 cparasitic c=10f
XCn inn 0 cparasitic c=10f
Xslicer inp inn 0 0 0 0 0 0 0 0 cke q qb vdd 0 slicer
XLq q 0 cparasitic c=8f
XLqb qb 0 cparasitic c=8f

* Tighten reltol because at the default the decisions move by up to 6 mV with the time step.
.options reltol=1e-4

* Take the stop time through .tran, because $& in .control keeps only six digits.
.tran 50p {stop}

.control
* record the decisions
save v(cke) v(q)
run

* write the clock and q
let clock = v(cke)
let decision = v(q)
wrdata decisions.dat clock decision
.endc
.end
