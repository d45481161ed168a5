* TIA input-current divider

.subckt divider in vb isink divide0 divide1 vdd vss

* Each branch is a common-gate device in parallel with M1 at M1's current density, with a drain
* load of R1 over its width ratio, so it sees M1's VDS at every light level and the split holds.
* With a drain at vdd, M1's moving VDS moved the split by 8% over the light range. M1 with its
* active feedback shows about twice its own gm at the input, so branch A (1x M1) leaves M1
* about 2/3 of the signal current, branch B (4x M1) about 1/3 and both about 0.3.

* Branch A, on with divide0
XMA outa ga in vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.08p ad=6.68p ps=38.08u pd=42.68u $ M1's size, drains outer to keep the input small
XRAA vdd raa vss rsil w=0.5u l=35.38u $ R1's three rows
XRAB raa rab vss rsil w=0.5u l=35.38u
XRAC rab outa vss rsil w=0.5u l=35.38u
XMAS in gsa vss vss sg13_lv_nmos w=1.3u l=0.5u ng=1 m=13 as=0.271p ad=0.247p ps=1.88u pd=1.68u $ M1 carries 12.8 to 13.2 sink units at typical, slow and fast
XCA ga vss cap_cmim w=16u l=16u $ the former branch's MIM area per um of gate, 0.38 pF

* Branch B, on with divide1
XMB outb gb in vss sg13_lv_nmos w=128u l=0.13u ng=64 as=24.32p ad=24.92p ps=152.32u pd=156.92u $ four times M1, drains outer
XRBA vdd rba vss rsil w=0.5u l=35.38u m=4 $ R1's rows four abreast, R1/4
XRBB rba rbb vss rsil w=0.5u l=35.38u m=4
XRBC rbb outb vss rsil w=0.5u l=35.38u m=4
XMBS in gsb vss vss sg13_lv_nmos w=1.3u l=0.5u ng=1 m=52 as=0.271p ad=0.247p ps=1.88u pd=1.68u $ four times M1 in sink units, 13.1 at slow (12.5 left 15 uA over at the input)
XCB gb vss cap_cmim w=31u l=31u $ the same area per um of gate, 1.44 pF

* Switch branch A by its gates
XIPA onab divide0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
XINA onab divide0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
XPGA ga onab vb vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ passes vb near 0.95 V, where an NMOS would be off
XNGA ga onab vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the branch off
XNSA gsa divide0 isink vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes the sink gate line
XNTA gsa onab vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the branch's sink off

* Switch branch B by its gates
XIPB onbb divide1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
XINB onbb divide1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
XPGB gb onbb vb vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as branch A's, since the gate draws no current
XNGB gb onbb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the branch off
XNSB gsb divide1 isink vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes the sink gate line
XNTB gsb onbb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the branch's sink off

* wire to the TIA input
XWI in vss cparasitic c=9f $ about 90 um of route past both branches beside the pad line

.ends divider
