* Summer output during trim
.include bench/corners/typical.inc
.include spice/summer.sp

* assert zero with the tap off
Vdd vdd 0 {vdd}
Vcm cm 0 1.0
Vzero zero 0 {vdd}
Ibias vdd ibias 1e-05
Xsummer cm cm 0 0 0 0 0 0 0 0 0 zero 0 vdd outp outn ibias vdd 0 summer

* drive unit currents into the outputs
Ip 0 outp dc 0 ac 1
In outn 0 dc 0 ac 1

.control
* read the common mode
op
let summer_cm = (v(outp) + v(outn))/2
print summer_cm

* read the differential resistance
ac lin 1 10meg 10meg
let summer_r = mag(v(outp) - v(outn))/2
print summer_r
.endc
.end
