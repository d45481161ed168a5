* Front-end bias

.subckt bias iref vb isink repsink irdac ictle1 ictle2 isume isumo vdd vss

* Mirror the reference, 2 uA a unit
XMNR iref iref vss vss sg13_lv_nmos w=0.8u l=2u m=10 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 20 uA diode, gm/ID 10, long L for low gds
XMNP pb iref vss vss sg13_lv_nmos w=0.75u l=2u m=10 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 6 percent narrower to offset its higher VDS
XMNC p2 iref vss vss sg13_lv_nmos w=0.4u l=2u m=7 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 7 uA, not 9, because M2 sits at twice the VSD of its copy
XMNT tail iref vss vss sg13_lv_nmos w=0.8u l=2u m=2 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 4 uA OTA tail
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

* Force VSG of the copy across the string
XMA da q tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion pair, long L for gain and low systematic offset
XMB ov p2 tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA da da vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
XMLB ov da vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCC ov vss cap_cmim w=26u l=26u $ 1 pF dominant pole, about 70 degrees of phase margin at every corner

* Mirror VSG/(16 R1)
XMV q ov vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong inversion keeps ov clear of the OTA tail at fast
XMV2 pr ov vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of MV
XMPD pr pr vdd vdd sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ gm/ID 10 at 16 uA, long L so the outputs hold at any VSD
XMPS sd pr vdd vdd sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ whole sink reference current
XMPV vb pr vdd vdd sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ feeds the M1 copy

* Build the sink reference at 1/16 of a TIA sink
* The diode is closed through an M1 copy so its VDS matches the TIA sink and the mirror holds
* its ratio at L = 0.5 um. No fixed M2 share is added here, because the 32 uA of repsink, or
* the matching rdac excess on the signal side, already flows through M1 and M2.
XMSC sd vb sdd vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one M1 finger, holds sdd near the TIA input voltage
XMSD sdd sd vss vss sg13_lv_nmos w=1.3u l=0.5u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ unit of the TIA sink at the same VDS
XMRS sd vdd isink vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ several hundred kohm in triode, low-pass for the mirror noise
XCS isink vss cap_cmim w=52u l=52u $ 4 pF, kT/C on this line is multiplied by the sink gm

* Set vb from an M1 copy on a scaled rsil
XM1C vb vb x vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one M1 finger, 1/16 of M1
XRX x vss vss rsil w=0.5u l=1617u $ 11 R1 lengths, puts x and the TIA inputs near two thirds of VSG2
XCB vb vss cap_cmim w=36u l=36u $ 2 pF bypass, AC ground for M1 gates

.ends bias
