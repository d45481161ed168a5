* CTLE stage

.subckt ctle_stage inp inn outp outn rs0 rs1 cs0 cs1 load0 load1 ibias vload vdd vss

* bias mirror
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA at 5 uA/um, L for mirror accuracy
XMTP sp ibias vss vss sg13_lv_nmos w=28u l=0.5u ng=7 as=5.92p ad=5.92p ps=35u pd=35u ; 7x diode, weak inversion so it holds at 0.15 V
XMTN sn ibias vss vss sg13_lv_nmos w=28u l=0.5u ng=7 as=5.92p ad=5.92p ps=35u pd=35u ; 7x diode, weak inversion so it holds at 0.15 V

* input pair
XM1 dn inp sp vss sg13_lv_nmos w=64u l=0.13u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u ; wide for low VGS at a 0.60 V input common mode
XM2 dp inn sn vss sg13_lv_nmos w=64u l=0.13u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u ; wide for low VGS at a 0.60 V input common mode

* Tie the cascode gates to vdd. The drain node then sits near vdd - 0.5 V and the
* input pair's Miller capacitance no longer loads the previous stage.
XMC1 outn vdd dn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; small drain capacitance at the output
XMC2 outp vdd dp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; small drain capacitance at the output

* Hang the loads from vload, which the first stage takes through a common-mode resistor
XRLP vload outp vss rsil w=0.5u l=85u ; 1.16 kohm typical, output pole and common mode
XRLN vload outn vss rsil w=0.5u l=85u ; 1.16 kohm typical, output pole and common mode

* Set the gain with shunts across the output for the load code, so that the common mode and
* the peaking stay as they are. A low code bit switches its shunt in through a PMOS switch,
* because the output sits near 0.95 V. The shunts are rppd, which keeps their body
* capacitance off the outputs. They move about 0.5 dB against the rsil load over the corners,
* which the code chosen at each corner absorbs.
XRAP outp la1 vss rppd w=1u l=9.6u ; half of shunt A, 5.8 kohm in all, gain 0.71 of the open load at code 2
XSLA la1 load0 la2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 0.8 kohm, narrow so its junctions barely load the output when off
XRAN la2 outn vss rppd w=1u l=9.6u ; half of shunt A
XRBP outp lb1 vss rppd w=1u l=4.8u ; half of shunt B, 2.9 kohm in all, gain 0.56 at code 1 and 0.46 with shunt A at code 0
XSLB lb1 load1 lb2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=0.68p ps=7u pd=4.68u ; about 0.4 kohm, narrow like XSLA
XRBN lb2 outn vss rppd w=1u l=4.8u ; half of shunt B

* degeneration resistors
XR0 sp sn vss rsil w=0.5u l=140u ; 1.94 kohm typical, Rs of the top Rs code, long enough for 10 dB at ss with rsil at bcs
XRA1 sp ra1 vss rsil w=0.5u l=114u ; half of the branch cut by rs0
XSA ra1 rs0b ra2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; on-resistance small beside 3.2 kohm
XRA2 ra2 sn vss rsil w=0.5u l=114u ; half of the branch cut by rs0
XRB1 sp rb1 vss rsil w=0.5u l=28.5u ; half of the branch cut by rs1, short so that R0 with this branch keeps codes 0 and 5
XSB rb1 rs1b rb2 vss sg13_lv_nmos w=5.2u l=0.13u ng=2 as=1.768p ad=0.988p ps=11.76u pd=5.96u ; on 0.17 kohm in the first stage and 0.9 kohm in the second at typical, widened with the shorter branch so that codes 0 and 5 track R0 over the corners
XRB2 rb2 sn vss rsil w=0.5u l=28.5u ; half of the branch cut by rs1, short so that R0 with this branch keeps codes 0 and 5

* Split each switched capacitor into two halves, each grounded through its own
* switch to the opposite source. A plate between two capacitors would float up
* to vdd through gate leakage and turn its switch off.
XC0 sp sn cap_cmim w=8.2u l=8.2u ; 100 fF always present, sets the bottom code zero
XC1P sp ca1 cap_cmim w=8.4u l=8.4u ; 106 fF, half of the cs0 step
XSC1P ca1 cs0 sn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; RC corner well above 1 GHz
XC1N sn cb1 cap_cmim w=8.4u l=8.4u ; 106 fF, half of the cs0 step
XSC1N cb1 cs0 sp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; RC corner well above 1 GHz
XC2P sp ca2 cap_cmim w=11.8u l=11.8u ; 209 fF, half of the cs1 step
XSC2P ca2 cs1 sn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; RC corner well above 1 GHz
XC2N sn cb2 cap_cmim w=11.8u l=11.8u ; 209 fF, half of the cs1 step
XSC2N cb2 cs1 sp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; RC corner well above 1 GHz

* code inverters
XIP0 rs0b rs0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, minimum
XIN0 rs0b rs0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XIP1 rs1b rs1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, minimum
XIN1 rs1b rs1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum

* wire to the next stage
XWP outp vss cparasitic c=5f ; about 50 um of route
XWN outn vss cparasitic c=5f ; about 50 um of route

.ends ctle_stage
