* Front-end bias

.subckt bias iref vb isink isinkf repsink irdac ictle1 ictle2 isume isumo vdd vss

* Mirror the reference, 2 uA a unit
XMNR iref iref vss vss sg13_lv_nmos w=0.8u l=2u m=10 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 20 uA diode, gm/ID 10, long L for low gds
XMNP pb iref vss vss sg13_lv_nmos w=0.75u l=2u m=10 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 6 percent narrower to offset its higher VDS
XMNC p2 iref vss vss sg13_lv_nmos w=0.8u l=2u m=8 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 16 uA in full-width units, which hold their share at ff
XMNT pt iref vss vss sg13_lv_nmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 2 uA for the OTA tail, narrowed like MNP
XMNS repsink iref vss vss sg13_lv_nmos w=0.8u l=2u m=16 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 32 uA replica sink

* Load the replica input
XCR repsink vss cap_cmim w=15.3u l=15.3u $ 350 fF in place of the photodiode and pad

* Source the fixed outputs, 2.5 uA a unit
XMPB pb pb vdd vdd sg13_lv_pmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/ID 12, long L for low gds
XMP1 ictle1 pb vdd vdd sg13_lv_pmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA
XMP2 ictle2 pb vdd vdd sg13_lv_pmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA
XMP3 isume pb vdd vdd sg13_lv_pmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA
XMP4 isumo pb vdd vdd sg13_lv_pmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA
XMP5 irdac pb vdd vdd sg13_lv_pmos w=4.2u l=2u m=4 as=1.428p ad=1.428p ps=9.08u pd=9.08u $ 10.5 uA, so an rdac unit at the input voltage carries 2.5 uA

* Set the reference VSG
XM2C p2 p2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one M2 finger, a PMOS VSG that the vb loop tracks

* Copy R1 sixteen times in series
XRS1 vdd r1 vss rsil w=0.5u l=108.7u $ same width and squares as R1
XRS2 r1 r2 vss rsil w=0.5u l=108.7u
XRS3 r2 r3 vss rsil w=0.5u l=108.7u
XRS4 r3 r4 vss rsil w=0.5u l=108.7u
XRS5 r4 r5 vss rsil w=0.5u l=108.7u
XRS6 r5 r6 vss rsil w=0.5u l=108.7u
XRS7 r6 r7 vss rsil w=0.5u l=108.7u
XRS8 r7 r8 vss rsil w=0.5u l=108.7u
XRS9 r8 r9 vss rsil w=0.5u l=108.7u
XRS10 r9 r10 vss rsil w=0.5u l=108.7u
XRS11 r10 r11 vss rsil w=0.5u l=108.7u
XRS12 r11 r12 vss rsil w=0.5u l=108.7u
XRS13 r12 r13 vss rsil w=0.5u l=108.7u
XRS14 r13 r14 vss rsil w=0.5u l=108.7u
XRS15 r14 r15 vss rsil w=0.5u l=108.7u
XRS16 r15 q vss rsil w=0.5u l=108.7u

* Bias the OTA tail in weak inversion
* The pair's inputs sit one copy VSG under vdd, which leaves the tail only VSGc less the pair's
* VSG (0.19 to 0.26 V). A weak-inversion tail saturates well inside that.
XMPTD pt pt vdd vdd sg13_lv_pmos w=10u l=1u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ W/L 40 at 2 uA, VSAT near 4 kT/q
XMPT tail pt vdd vdd sg13_lv_pmos w=10u l=1u m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA tail

* Force VSG of the copy across the string
XMA da q tail tail sg13_lv_pmos w=8u l=0.5u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PMOS pair, so the NMOS load's VGS tracks MV's; own well at the source, W/L 48 for a low VSG
XMB ov p2 tail tail sg13_lv_pmos w=8u l=0.5u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMLA da da vss vss sg13_lv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ MV's current density, keeps the systematic offset under 1 mV
XMLB ov da vss vss sg13_lv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCC ov vss cap_cmim w=58u l=58u $ 5 pF dominant pole, because the wide pair puts a second pole at q

* Mirror VSG/(16 R1)
XMV q ov vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low VGS keeps ov 0.25 V or more under the OTA tail, so the pair stays saturated at ss
XMV2 pr ov vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of MV
XMPD pr pr vdd vdd sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ gm/ID 10 at 25 uA, long L so the outputs hold at any VSD
XMPV vb pr vdd vdd sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ feeds the M1 copy

* Build the sink reference at a sixth of a TIA sink
* The sink is a fixed 405 uA from the reference, and the TIA splits it between M1 and M2 so that
* M1 carries the drop across R1, VSG2 less the follower's VGS, over R1. A sink that followed 1/R1
* left M1 near 130 uA at slow, where the input pole's shift with light level set the pulse
* gap, and drew 0.9 mW more at fast. M2's rsil degeneration holds gm2*R1 near 1 without it.
* The diode is closed through an M1 copy so its VDS matches the TIA sink and the mirror holds
* its ratio at L = 0.5 um.
XMPX sd pb vdd vdd sg13_lv_pmos w=4u l=2u m=27 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 67.5 uA, six of these make a TIA sink
XMSC sd vb sdd vss sg13_lv_nmos w=2u l=0.13u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one M1 finger a unit, holds sdd near the TIA input voltage
XMSD sdd sd vss vss sg13_lv_nmos w=1.3u l=0.5u m=4 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ four TIA sink units at the same VDS
XMRS sd vdd isink vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ several hundred kohm in triode, low-pass for the mirror noise
XCS isink vss cap_cmim w=52u l=52u $ 4 pF, kT/C on this line is multiplied by the sink gm

* Set vb from an M1 copy on a scaled rsil
XM1C vb vb x vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two M1 fingers, 1/8 of M1
XRX x vss vss rsil w=0.5u l=1320u $ 12 R1 lengths, puts x and the TIA inputs at three quarters of VSGc, clear of the sinks' VDSAT
XCB vb vss cap_cmim w=36u l=36u $ 2 pF bypass, AC ground for M1 gates

* Bias the follower sinks
XMPF pf pb vdd vdd sg13_lv_pmos w=4u l=2u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 7.5 uA, fixed, so the follower's pole holds at every corner
XMFD pf pf vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ a quarter of a follower sink
XMRF pf vdd isinkf vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ triode, low-pass for the mirror noise
XCF isinkf vss cap_cmim w=22u l=22u $ 0.5 pF, the follower sink's noise reaches M2 only through the follower

.ends bias
