* Clock buffers for slicers and divider

.subckt clkbuf ck0 ck180 cke cko ckd vdd vss

* cke from ck0
XE1n cke_n ck0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ fan-out 4 into the output stage
XE1p cke_n ck0 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 2x NMOS for equal edges
XE2n cke cke_n vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ falls in about 41 ps (20 to 80%) at slow into two slicers and two deserialisers
XE2p cke cke_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ rises in about 45 ps at slow into the same load, 1.5x wider saved only 4 ps of tap loop

* cko from ck180
XO1n cko_n ck180 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ fan-out 4 into the output stage
XO1p cko_n ck180 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 2x NMOS for equal edges
XO2n cko cko_n vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ falls in about 41 ps (20 to 80%) at slow into two slicers and two deserialisers
XO2p cko cko_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ rises in about 45 ps at slow into the same load, 1.5x wider saved only 4 ps of tap loop

* ckd from ck0
XD1n ckd_n ck0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps ck0 load low
XD1p ckd_n ck0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x NMOS
XD2n ckd ckd_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives 10 fF of clkdiv input
XD2p ckd ckd_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 2x NMOS

* Load ck180 with a copy of the ckd chain so that ck0 and ck180 see the same input
* capacitance and cke and cko stay matched.
XY1n dum_n ck180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of XD1n
XY1p dum_n ck180 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of XD1p
XY2n dum dum_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ copy of XD2n
XY2p dum dum_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ copy of XD2p
XCY dum vss cparasitic c=10f $ stands in for the clkdiv input

.ends clkbuf
