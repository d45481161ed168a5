* Mean-current DAC

.subckt rdac out code0 code1 code2 code3 code4 code5 code6 code7 iref vdd vss

* Mirror the reference
* Every current device is the same 0.3/1 unit, so the mirror, the binary bits and the segments match.
XMR iref iref sr vss sg13_lv_nmos w=0.3u l=1u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ four units at 10.5 uA
XWR sr vdd vss vss sg13_lv_nmos w=0.6u l=0.13u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ always-on copy of a unit switch

* Filter the gate line
* The reference noise reaches the output with a gain of up to 64, so the gate line is filtered hard.
* What is left is about kT/C on the line, hence the large capacitor.
XMF iref vdd gate vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ several hundred kohm in triode
XCF gate vss cap_cmim w=52u l=52u $ 4 pF

* Decode the row, r = 2 code7 + code6
* nrow<k> is low when r is k or more.
XPR1a pr1 code7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPR1b nrow1 code6 pr1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNR1a nrow1 code7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNR1b nrow1 code6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPR2 nrow2 code7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNR2 nrow2 code7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPR3a nrow3 code7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPR3b nrow3 code6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNR3a nrow3 code7 nr3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNR3b nr3 code6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPR1i row1 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNR1i row1 nrow1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPR3i row3 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNR3i row3 nrow3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum

* Decode the column, c = 4 code5 + 2 code4 + code3
* ncol<k> is low when c is k or more, from the same complex gates as the slicer's decoder.
XPC1a pc1a code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPC1b pc1b code4 pc1a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPC1c ncol1 code3 pc1b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNC1a ncol1 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNC1b ncol1 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNC1c ncol1 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPC2a pc2a code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPC2b ncol2 code4 pc2a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNC2a ncol2 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNC2b ncol2 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPC3a pc3a code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPC3b ncol3 code4 pc3a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPC3c ncol3 code3 pc3a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNC3a ncol3 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNC3b ncol3 code4 nc3b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNC3c nc3b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPC4 ncol4 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNC4 ncol4 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPC5a ncol5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPC5b pc5b code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPC5c ncol5 code3 pc5b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNC5a ncol5 code5 nc5a vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNC5b nc5a code4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNC5c nc5a code3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPC6a ncol6 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPC6b ncol6 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNC6a ncol6 code5 nc6a vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNC6b nc6a code4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPC7a ncol7 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPC7b ncol7 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPC7c ncol7 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNC7a ncol7 code5 nc7a vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNC7b nc7a code4 nc7b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNC7c nc7b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum

* Drive the segment lines
* Segment 8 r + c is on when r is above its row, or r equals its row and c reaches its column.
* Segments 8, 16 and 24 follow row1, code7 and row3 directly.
XPS1a on1 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS1b on1 ncol1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS1a on1 nrow1 nm1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS1b nm1 ncol1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS2a on2 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS2b on2 ncol2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS2a on2 nrow1 nm2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS2b nm2 ncol2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS3a on3 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS3b on3 ncol3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS3a on3 nrow1 nm3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS3b nm3 ncol3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS4a on4 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS4b on4 ncol4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS4a on4 nrow1 nm4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS4b nm4 ncol4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS5a on5 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS5b on5 ncol5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS5a on5 nrow1 nm5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS5b nm5 ncol5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS6a on6 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS6b on6 ncol6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS6a on6 nrow1 nm6 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS6b nm6 ncol6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS7a on7 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS7b on7 ncol7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS7a on7 nrow1 nm7 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS7b nm7 ncol7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS9a on9 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS9b pm9 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS9c on9 ncol1 pm9 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS9a on9 nrow2 nm9 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS9b nm9 nrow1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS9c nm9 ncol1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS10a on10 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS10b pm10 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS10c on10 ncol2 pm10 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS10a on10 nrow2 nm10 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS10b nm10 nrow1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS10c nm10 ncol2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS11a on11 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS11b pm11 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS11c on11 ncol3 pm11 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS11a on11 nrow2 nm11 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS11b nm11 nrow1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS11c nm11 ncol3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS12a on12 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS12b pm12 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS12c on12 ncol4 pm12 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS12a on12 nrow2 nm12 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS12b nm12 nrow1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS12c nm12 ncol4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS13a on13 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS13b pm13 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS13c on13 ncol5 pm13 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS13a on13 nrow2 nm13 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS13b nm13 nrow1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS13c nm13 ncol5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS14a on14 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS14b pm14 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS14c on14 ncol6 pm14 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS14a on14 nrow2 nm14 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS14b nm14 nrow1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS14c nm14 ncol6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS15a on15 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS15b pm15 nrow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS15c on15 ncol7 pm15 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS15a on15 nrow2 nm15 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS15b nm15 nrow1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS15c nm15 ncol7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS17a on17 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS17b pm17 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS17c on17 ncol1 pm17 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS17a on17 nrow3 nm17 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS17b nm17 nrow2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS17c nm17 ncol1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS18a on18 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS18b pm18 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS18c on18 ncol2 pm18 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS18a on18 nrow3 nm18 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS18b nm18 nrow2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS18c nm18 ncol2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS19a on19 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS19b pm19 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS19c on19 ncol3 pm19 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS19a on19 nrow3 nm19 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS19b nm19 nrow2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS19c nm19 ncol3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS20a on20 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS20b pm20 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS20c on20 ncol4 pm20 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS20a on20 nrow3 nm20 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS20b nm20 nrow2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS20c nm20 ncol4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS21a on21 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS21b pm21 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS21c on21 ncol5 pm21 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS21a on21 nrow3 nm21 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS21b nm21 nrow2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS21c nm21 ncol5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS22a on22 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS22b pm22 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS22c on22 ncol6 pm22 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS22a on22 nrow3 nm22 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS22b nm22 nrow2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS22c nm22 ncol6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS23a on23 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS23b pm23 nrow2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS23c on23 ncol7 pm23 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS23a on23 nrow3 nm23 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS23b nm23 nrow2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS23c nm23 ncol7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS25a pm25 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS25b on25 ncol1 pm25 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS25a on25 nrow3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS25b on25 ncol1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS26a pm26 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS26b on26 ncol2 pm26 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS26a on26 nrow3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS26b on26 ncol2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS27a pm27 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS27b on27 ncol3 pm27 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS27a on27 nrow3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS27b on27 ncol3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS28a pm28 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS28b on28 ncol4 pm28 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS28a on28 nrow3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS28b on28 ncol4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS29a pm29 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS29b on29 ncol5 pm29 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS29a on29 nrow3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS29b on29 ncol5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS30a pm30 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS30b on30 ncol6 pm30 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS30a on30 nrow3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS30b on30 ncol6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XPS31a pm31 nrow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XPS31b on31 ncol7 pm31 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XNS31a on31 nrow3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XNS31b on31 ncol7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum

* Switch the three binary bits
XU0 out gate s0 vss sg13_lv_nmos w=0.3u l=1u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2.5 uA unit, gm/ID about 8.2, L for noise and matching
XW0 s0 code0 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ source switch, about 2 mV drop a unit
XUB1 out gate sb1 vss sg13_lv_nmos w=0.3u l=1u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWB1 sb1 code1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUB2 out gate sb2 vss sg13_lv_nmos w=0.3u l=1u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWB2 sb2 code2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Switch the 31 segments of eight units, segment n from code 8 n on
* A carry into a segment trades eight units for seven, so the step stays positive under mismatch.
XU1 out gate s1 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ eight units
XW1 s1 on1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ switch scaled with its units
XU2 out gate s2 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW2 s2 on2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU3 out gate s3 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW3 s3 on3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU4 out gate s4 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW4 s4 on4 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU5 out gate s5 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW5 s5 on5 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU6 out gate s6 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW6 s6 on6 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU7 out gate s7 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW7 s7 on7 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU8 out gate s8 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW8 s8 row1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU9 out gate s9 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW9 s9 on9 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU10 out gate s10 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW10 s10 on10 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU11 out gate s11 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW11 s11 on11 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU12 out gate s12 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW12 s12 on12 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU13 out gate s13 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW13 s13 on13 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU14 out gate s14 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW14 s14 on14 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU15 out gate s15 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW15 s15 on15 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU16 out gate s16 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW16 s16 code7 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU17 out gate s17 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW17 s17 on17 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU18 out gate s18 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW18 s18 on18 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU19 out gate s19 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW19 s19 on19 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU20 out gate s20 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW20 s20 on20 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU21 out gate s21 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW21 s21 on21 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU22 out gate s22 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW22 s22 on22 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU23 out gate s23 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW23 s23 on23 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU24 out gate s24 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW24 s24 row3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU25 out gate s25 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW25 s25 on25 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU26 out gate s26 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW26 s26 on26 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU27 out gate s27 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW27 s27 on27 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU28 out gate s28 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW28 s28 on28 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU29 out gate s29 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW29 s29 on29 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU30 out gate s30 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW30 s30 on30 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XU31 out gate s31 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW31 s31 on31 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends rdac
