* DFE summer

.subckt summer inp inn tapp tapn tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero sgain0 sgain1 outp outn ibias vdd vss

* bias mirror
XMB ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.04p ad=1.36p ps=14u pd=9.36u ; 10 uA, because the data and error summers of a half share one 20 uA input
XMTP sp ctl vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=1.44p ad=1.02p ps=9.88u pd=6.68u ; half of the tail on each side of the degeneration
XMTN sn ctl vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=1.44p ad=1.02p ps=9.88u pd=6.68u ; matches XMTP

* main pair
XM1 outn inp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=0.68p ps=7u pd=4.68u ; half size, because the data and error summers both load the CTLE
XM2 outp inn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=0.68p ps=7u pd=4.68u ; matches XM1

* Degenerate the pair with rsil for linear range
XRG sp sn vss rsil w=0.5u l=28.6u ; 0.4 kohm typical, light enough that the tails barely load it at slow

* Set the gain with shunts across the output, so that the tap step scales with the
* signal and the common-mode loop sees no change. A low code bit switches its shunt in,
* through a PMOS switch, because the output sits near 0.75 vdd. Shunt A is rppd, because
* 12.8 kohm of rsil would hang tens of fF on the outputs and cost 70 ps of tap loop at
* slow. It takes 17% of the gain, so rppd's smaller corner swing moves code 2 by about 6%.
* Shunt B is rsil and tracks the load.
XRSA1 outp sa1 vss rppd w=0.5u l=12.3u ; half of shunt A, in at codes 0 and 2, gain 1.27 at code 2 for the long fibre
XSSA sa1 sgain0 sa2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=0.68p ps=7u pd=4.68u ; small beside its 12.8 kohm shunt
XRSA2 sa2 outn vss rppd w=0.5u l=12.3u ; half of shunt A
XRSB1 outp sb1 vss rsil w=0.5u l=15.3u ; half of shunt B, in at codes 0 and 1, gain 0.35 at code 0 for the short fibre
XSSB sb1 sgain1 sb2 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.52p ad=1.52p ps=11.04u pd=11.04u ; its on-resistance beside the 0.43 kohm shunt moves code 0 by 2% over the corners
XRSB2 sb2 outn vss rsil w=0.5u l=15.3u ; half of shunt B

* loads
XRLP vdd outp vss rsil w=0.5u l=115.2u ; 1.6 kohm typical, for the output common mode at the half tail current
XRLN vdd outn vss rsil w=0.5u l=115.2u ; matches XRLP

* Hold the output common mode at 0.75 vdd. The tail current then follows 1/rsil, the
* slicer threshold ladder (also a fraction of vdd) stays centred on the slicer input,
* and the StrongARM keeps its input overdrive at slow.
XRC1 vdd vref vss rsil w=0.5u l=1086u ; 15 kohm typical, top of the 0.75 divider
XRC2 vref vss vss rsil w=0.5u l=3260u ; 45 kohm typical, 20 uA through the divider
XCC vref vss cap_cmim w=8u l=8u ; about 100 fF against the kick through the sense gates
XC1 cmd outp cmt vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; senses outp by its gate, long so cmt and the floor of ctl sit low
XC1B cmd outn cmt vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; senses outn, together XC1 and XC1B match XC2
XC2 ctl vref cmt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reference side
XC3 cmd cmd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror diode on the sense side, so a high output common mode raises ctl
XC4 ctl cmd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror output
XC5 cmt ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 uA amplifier tail
XCT ctl vss cap_cmim w=10u l=10u ; about 150 fF beside the tail gates, dominant pole near 1 MHz

* Short the inputs with a mostly PMOS gate, because the CTLE output sits near 1 V
* where an NMOS switch barely conducts.
XZP inp zerob inn vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; about 1 kohm, two summers in parallel
XZN inp zero inn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; helps at the fast corner only

* tap pair
XTA outp gatea tapc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; steers about 95 uA at full scale
XTB outn gateb tapc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XTA

* Swap the tap gates for a negative tap rather than crossing the drains, so that
* no switch sits in series with the output.
XGA1N tapp tap6b gatea vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes tapp when tap6 is 0
XGA1P tapp tap6 gatea vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes tapp when tap6 is 0
XGA2N tapn tap6 gatea vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes tapn when tap6 is 1
XGA2P tapn tap6b gatea vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes tapn when tap6 is 1
XGB1N tapn tap6b gateb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes tapn when tap6 is 0
XGB1P tapn tap6 gateb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes tapn when tap6 is 0
XGB2N tapp tap6 gateb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes tapp when tap6 is 1
XGB2P tapp tap6b gateb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes tapp when tap6 is 1

* DAC gate line, pulled to vss while zero is asserted
XPZ ibias zerob dacg vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no DC current
XPD dacg zero vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no DC current

* DAC, 1.25 um units of about 1.5 uA each, into the same load as the signal. Each
* cell's switch sits between its current source and the tap pair, so the tap pair's
* common source carries only the switches, at 0.15 um a unit, and not the 78.75 um of
* current-source drains that a small tap's current could not recharge within the UI.
XD0 cell0 dacg vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; 1 unit
XS0 tapc tap0 cell0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.15 um a unit, so every switch drops the same
XD1 cell1 dacg vss vss sg13_lv_nmos w=2.5u l=0.5u ng=2 as=0.85p ad=0.425p ps=6.36u pd=3.18u ; 2 units
XS1 tapc tap1 cell1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.15 um a unit
XD2 cell2 dacg vss vss sg13_lv_nmos w=5u l=0.5u ng=4 as=1.28p ad=0.85p ps=9.54u pd=6.36u ; 4 units
XS2 tapc tap2 cell2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.15 um a unit
XD3 cell3 dacg vss vss sg13_lv_nmos w=10u l=0.5u ng=8 as=2.12p ad=1.7p ps=15.9u pd=12.7u ; 8 units
XS3 tapc tap3 cell3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 0.15 um a unit
XD4 cell4 dacg vss vss sg13_lv_nmos w=20u l=0.5u ng=16 as=3.83p ad=3.4p ps=28.6u pd=25.4u ; 16 units
XS4 tapc tap4 cell4 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=6.16u pd=3.08u ; 0.15 um a unit, drain between the fingers
XD5 cell5 dacg vss vss sg13_lv_nmos w=40u l=0.5u ng=32 as=7.23p ad=6.8p ps=54.1u pd=50.9u ; 32 units
XS5 tapc tap5 cell5 vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.224p ad=0.816p ps=9.24u pd=6.16u ; 0.15 um a unit, drops 26 mV or less at code 63

* control inverters
XIZP zerob zero vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, minimum
XIZN zerob zero vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XISP tap6b tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, minimum
XISN tap6b tap6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum

* wire to the slicer
XWP outp vss cparasitic c=5f ; about 50 um of route
XWN outn vss cparasitic c=5f ; about 50 um of route

.ends summer
