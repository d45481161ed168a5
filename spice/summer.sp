* DFE summer

.subckt summer inp inn tapp tapn tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero outp outn ibias vdd vss

* bias mirror
XMB ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; 20 uA at 2.5 uA/um, shared by tail and DAC
XMT tail ibias vss vss sg13_lv_nmos w=112u l=0.5u ng=28 as=22.5p ad=21.3p ps=131u pd=123u ; 14x diode, sets the output common mode

* main pair
XM1 outn inp tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u ; small gate load on the CTLE, gain about 2
XM2 outp inn tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u ; small gate load on the CTLE, gain about 2

* loads
XRLP vdd outp vss rsil w=0.5u l=125u ; 1.73 kohm typical, tap tau under 87 ps at slow
XRLN vdd outn vss rsil w=0.5u l=125u ; 1.73 kohm typical, tap tau under 87 ps at slow

* Short the inputs with a mostly PMOS gate, because the CTLE output sits near 1 V
* where an NMOS switch barely conducts.
XZP inp zerob inn vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u ; about 0.5 kohm, light off-state load
XZN inp zero inn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; helps at the fast corner only

* tap pair
XTA outp gatea tapc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; full-swing gate, small drain load
XTB outn gateb tapc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; full-swing gate, small drain load

* Swap the tap gates for a negative tap rather than crossing the drains, so that
* no switch sits in series with the output.
XGA1N tapp tap6b gatea vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes tapp when tap6 is 0
XGA1P tapp tap6 gatea vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; passes tapp when tap6 is 0
XGA2N tapn tap6 gatea vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes tapn when tap6 is 1
XGA2P tapn tap6b gatea vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; passes tapn when tap6 is 1
XGB1N tapn tap6b gateb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes tapn when tap6 is 0
XGB1P tapn tap6 gateb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; passes tapn when tap6 is 0
XGB2N tapp tap6 gateb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes tapp when tap6 is 1
XGB2P tapp tap6b gateb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; passes tapp when tap6 is 1

* DAC gate line, pulled to vss while zero is asserted
XPZ ibias zerob dacg vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no DC current
XPD dacg zero vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no DC current

* Size the unit at 0.6 um rather than 1/16 of the diode. A 0.5 um finger carries
* about 14% less than its share, and the main pair's output resistance lowers the
* load to about 1.5 kohm, so 0.5 um gave only 101 mV full scale at typical.
XD0 tapc dacg s0 vss sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 1 unit, about 1.3 uA
XS0 s0 tap0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same density as its source, drop under 2 mV
XD1 tapc dacg s1 vss sg13_lv_nmos w=1.2u l=0.5u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u ; 2 units
XS1 s1 tap1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u ; same density as its source
XD2 tapc dacg s2 vss sg13_lv_nmos w=2.4u l=0.5u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u ; 4 units
XS2 s2 tap2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u ; same density as its source
XD3 tapc dacg s3 vss sg13_lv_nmos w=4.8u l=0.5u ng=8 as=1.09p ad=0.912p ps=9.64u pd=7.84u ; 8 units
XS3 s3 tap3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.09p ad=0.912p ps=9.64u pd=7.84u ; same density as its source
XD4 tapc dacg s4 vss sg13_lv_nmos w=9.6u l=0.5u ng=16 as=2p ad=1.82p ps=17.5u pd=15.7u ; 16 units
XS4 s4 tap4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=16 as=2p ad=1.82p ps=17.5u pd=15.7u ; same density as its source
XD5 tapc dacg s5 vss sg13_lv_nmos w=19.2u l=0.5u ng=32 as=3.83p ad=3.65p ps=33.2u pd=31.4u ; 32 units
XS5 s5 tap5 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=32 as=3.83p ad=3.65p ps=33.2u pd=31.4u ; same density as its source

* control inverters
XIZP zerob zero vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, minimum
XIZN zerob zero vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XISP tap6b tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, minimum
XISN tap6b tap6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum

* wire to the slicers
XWP outp vss cparasitic c=5f ; about 50 um of route
XWN outn vss cparasitic c=5f ; about 50 um of route

.ends summer
