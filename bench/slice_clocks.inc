* Slice bench clocks

* complementary 800 MHz clocks through 50 ohm, ck0 crossing mid-rail 25 ps after clock_delay
Vck0 ck0s 0 pulse(0 {vdd} {clock_delay} 50p 50p 575p 1250p)
Vck180 ck180s 0 pulse({vdd} 0 {clock_delay} 50p 50p 575p 1250p)
Rck0 ck0s ck0 50
Rck180 ck180s ck180 50

* divider reset released after 2 ns
Vrstb rstbs 0 pwl(0 0 2n 0 2.1n {vdd})
Rrstb rstbs rstb 1k

* Start the decision latches apart. Left free, the operating point on the divided input at
* slow failed in source stepping with a latch at mid-rail, and the first clock edge overwrites them.
.ic v(xslice.d0)={vdd} v(xslice.xdfe.d0b)=0 v(xslice.d1)=0 v(xslice.xdfe.d1b)={vdd}
