* Front-end bias

.subckt bias iref vb isink repsink irdac ictle1 ictle2 isume isumo vdd vss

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

* Copy M2 at a quarter width
XM2C p2 p2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one M2 finger, VSG2 at the M2 current density

* Copy R1 sixteen times in series
XRS1 vdd r1 vss rsil w=0.5u l=147u $ same width and squares as R1
XRS2 r1 r2 vss rsil w=0.5u l=147u
XRS3 r2 r3 vss rsil w=0.5u l=147u
XRS4 r3 r4 vss rsil w=0.5u l=147u
XRS5 r4 r5 vss rsil w=0.5u l=147u
XRS6 r5 r6 vss rsil w=0.5u l=147u
XRS7 r6 r7 vss rsil w=0.5u l=147u
XRS8 r7 r8 vss rsil w=0.5u l=147u
XRS9 r8 r9 vss rsil w=0.5u l=147u
XRS10 r9 r10 vss rsil w=0.5u l=147u
XRS11 r10 r11 vss rsil w=0.5u l=147u
XRS12 r11 r12 vss rsil w=0.5u l=147u
XRS13 r12 r13 vss rsil w=0.5u l=147u
XRS14 r13 r14 vss rsil w=0.5u l=147u
XRS15 r14 r15 vss rsil w=0.5u l=147u
XRS16 r15 q vss rsil w=0.5u l=147u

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
XMPD pr pr vdd vdd sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ gm/ID 10 at 16 uA, long L so the outputs hold at any VSD
XMPS sd pr vdd vdd sg13_lv_pmos w=24u l=2u m=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ one unit for each sink reference unit
XMPV vb pr vdd vdd sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ feeds the M1 copy

* Build the sink reference at a quarter of a TIA sink
* The diode is closed through an M1 copy so its VDS matches the TIA sink and the mirror holds
* its ratio at L = 0.5 um. The 32 uA of repsink, or the matching rdac excess on the signal
* side, is taken off the sink, so M2 carries only the difference between its copy's VSG and
* its own over R1. That current follows 1/R1 as in a constant-gm bias.
* Four reference units halve the mismatch of a single one against the sixteen of each sink.
* This matters because M2 carries only about a seventh of the sink current.
XMSC sd vb sdd vss sg13_lv_nmos w=2u l=0.13u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one M1 finger a unit, holds sdd near the TIA input voltage
XMNX sd iref vss vss sg13_lv_nmos w=0.8u l=2u m=4 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2 uA off each unit, the replica's 32 uA off each TIA sink
XMSD sdd sd vss vss sg13_lv_nmos w=1.3u l=0.5u m=4 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ four TIA sink units at the same VDS
XMRS sd vdd isink vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ several hundred kohm in triode, low-pass for the mirror noise
XCS isink vss cap_cmim w=52u l=52u $ 4 pF, kT/C on this line is multiplied by the sink gm

* Set vb from an M1 copy on a scaled rsil
XM1C vb vb x vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one M1 finger, 1/16 of M1
XRX x vss vss rsil w=0.5u l=1617u $ 11 R1 lengths, puts x and the TIA inputs near two thirds of VSG2
XCB vb vss cap_cmim w=36u l=36u $ 2 pF bypass, AC ground for M1 gates

.ends bias
