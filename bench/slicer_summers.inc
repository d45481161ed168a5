* Slicer block clocks and summers

* code bits, and the levels of a sign and magnitude tap code
.func code_bit(value, bit) {floor(value / 2**bit) - 2 * floor(value / 2**(bit + 1))}
.func tap_level(code, bit) {bit == 6 ? vdd * (code < 0) : vdd * code_bit(abs(code), bit)}

* supplies, one a block
Vclk vclk 0 {vdd}
Vsl vsl 0 {vdd}
Vsum vsum 0 {vdd}
Vref vbias 0 {vdd}

* bench clocks, 800 MHz complementary with 50 ps edges through 50 ohm
Vc0 c0 0 pulse(0 {vdd} 100p 50p 50p 575p 1.25n)
Vc1 c1 0 pulse({vdd} 0 100p 50p 50p 575p 1.25n)
Rc0 c0 ck0 50
Rc1 c1 ck180 50
Xclk ck0 ck180 cke cko ckd vclk 0 clkbuf

* two deserialiser clock inputs and route on each phase, clkdiv on ckd
Xlce cke 0 cparasitic c=22f
Xlco cko 0 cparasitic c=22f
Xlcd ckd 0 cparasitic c=10f

* quiet CTLE output at code 9, whose level the signal sources follow
Vtia tia 0 0.65
Rtiap tia tiap 1k
Rtian tia tian 1k
Ictle vbias ictle 20u
Xctle tiap tian ctlp ctln 0 vbias vbias 0 vbias vbias ictle vbias vbias 0 ctle_stage

* summer inputs: CTLE level plus a differential signal, through the CTLE's own load resistor
Vde de1 0 0
Vdo do1 0 0
Vtge de de1 pulse(0 0 0 20p 20p 1n 2n)
Vtgo do do1 pulse(0 0 0 20p 20p 1n 2n)
Epe epe 0 vol='(v(ctlp)+v(ctln))/2+v(de)/2'
Ene ene 0 vol='(v(ctlp)+v(ctln))/2-v(de)/2'
Epo epo 0 vol='(v(ctlp)+v(ctln))/2+v(do)/2'
Eno eno 0 vol='(v(ctlp)+v(ctln))/2-v(do)/2'
Xrpe epe ine_p 0 rsil w=0.5u l=85u
Xrne ene ine_n 0 rsil w=0.5u l=85u
Xrpo epo ino_p 0 rsil w=0.5u l=85u
Xrno eno ino_n 0 rsil w=0.5u l=85u
Xcpe ine_p 0 cparasitic c=20f
Xcne ine_n 0 cparasitic c=20f
Xcpo ino_p 0 cparasitic c=20f
Xcno ino_n 0 cparasitic c=20f

* summer bias currents as the bias block delivers them
Ise vbias ibe 20u
Iso vbias ibo 20u

* tap code
Vtap0 tap0 0 {tap_level(code_tap, 0)}
Vtap1 tap1 0 {tap_level(code_tap, 1)}
Vtap2 tap2 0 {tap_level(code_tap, 2)}
Vtap3 tap3 0 {tap_level(code_tap, 3)}
Vtap4 tap4 0 {tap_level(code_tap, 4)}
Vtap5 tap5 0 {tap_level(code_tap, 5)}
Vtap6 tap6 0 {tap_level(code_tap, 6)}
Vzero zero 0 0

* even summers with a balanced tap, at gain code 2
Xsume ine_p ine_n vsum vsum tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero 0 vsum sume_p sume_n ibe vsum 0 summer
Xerre ine_p ine_n vsum vsum tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero 0 vsum erre_p erre_n ibe vsum 0 summer
