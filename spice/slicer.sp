* StrongARM slicer with threshold DAC

.subckt slicer inp inn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 ck q qb vdd vss

* input pair and tail
XM1 fp inp tail vss sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.38p ad=0.82p ps=15.3u pd=14.2u $ 0.3 um fingers like a threshold unit, so the LSB holds within 12% over corners
XM2 fn inn tail vss sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.38p ad=0.82p ps=15.3u pd=14.2u $ matches XM1
XM0 tail ck vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ 13 ps off the decision at slow against 8 um

* Cross-couple a copy of each input pair's gate-drain capacitance, so that the split
* of fp and fn does not kick the shared summer output differentially.
XNP inp fn cap_cmim w=1.14u l=1.14u $ about 2 fF, near Cgd of XM1, took the kick of a 5 mV decision from 3.9 to 0.9 mV at slow
XNN inn fp cap_cmim w=1.14u l=1.14u $ matches XNP

* regenerative pair
XM3 sp sn fp vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.85p ps=11.4u pd=5.68u $ with XM5, 37 ps off the decision at slow against half the width
XM4 sn sp fn vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.85p ps=11.4u pd=5.68u $ matches XM3
XM5 sp sn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u $ the PMOS pair sets most of the regeneration near mid-rail at slow
XM6 sn sp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u $ matches XM5

* precharge
XM7 sp ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ restores sp and, through XM3, fp inside the precharge half
XM8 sn ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XM7
* Leave fp and fn without a precharge device. They then start each decision near vdd - Vt,
* which shortens the common-mode fall, and the equalisers clear the last decision. Full
* precharge of fp and fn with 0.3 um devices left 10 mV of the last decision on fn - fp.
XEQF fp ck fn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ residue of the last decision under 0.1 mV at slow
XEQS sp ck sn vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ the same for sp and sn

* output buffers
* Buffer sp and sn before the latch so both see the same load whatever q holds.
XU1 spb sp vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ small load on sp, fan-out 3 to XU5 and XL4
XU2 spb sp vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ 2x NMOS, threshold near vdd/2
XU3 snb sn vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ matches XU1
XU4 snb sn vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ matches XU2
XU5 spd spb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the 3 um pull-up gate
XU6 spd spb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x NMOS
XU7 snd snb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XU5
XU8 snd snb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XU6

* set-reset output latch
XL1 q spd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the tap switches, tap gate and deserialiser input
XL2 q snb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of XL1 for similar edges
XL3 qb snd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches XL1
XL4 qb spb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches XL2
XK1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, loses to XL1-XL4
XK2 q qb vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
XK3 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
XK4 qb q vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper

* threshold reference ladder
* The ladder is all rsil, so its levels are fractions of vdd centred at 0.75 vdd, where the
* summer holds its output common mode. It draws 20 uA at typical and is about 4.3 mm long.
XR1 vdd vhm vss rsil w=0.5u l=751.375u $ 1502.75 squares, top, puts vhm at 0.990 V at typical
XR2 vhm vhl vss rsil w=0.5u l=300u $ 600 squares, vhm to vhl, so a coarse unit is 16 fine units by the ladder
XR3 vhl vll vss rsil w=0.5u l=40u $ 80 squares, vhl to vll, 11.2 mV fine step, so that dlev reaches the long fibre's ones at slow
XR4 vll vlm vss rsil w=0.5u l=300u $ 600 squares, vll to vlm, matches XR2
XR5 vlm vss vss rsil w=0.5u l=2894.125u $ 5788.25 squares, bottom, puts vlm at 0.810 V at typical
* Decouple each level because the tail swing kicks every auxiliary gate at once.
XCvhm vhm vss cap_cmim w=8u l=8u $ about 100 fF against the kick from the tail swing
XCvhl vhl vss cap_cmim w=8u l=8u $ about 100 fF against the kick from the tail swing
XCvll vll vss cap_cmim w=8u l=8u $ about 100 fF against the kick from the tail swing
XCvlm vlm vss cap_cmim w=8u l=8u $ about 100 fF against the kick from the tail swing

* threshold DAC
* Every unit owns a pair of auxiliary devices beside the input pair, one on fp and one on fn.
* A set unit raises the fn device to the high level and drops the fp device to the low level,
* so the total auxiliary current does not depend on the code. Bits 0-3 weight binary units on
* the fine levels, bit 4 one unit on the coarse levels, and bits 5-7 seven thermometer units
* of weight 2 on the coarse levels. A coarse unit is 16 fine units by the ladder and about 15.5
* in effect, because the wider gate swing compresses its current a little. Each carry into
* the coarse levels then steps about half a fine step, so mismatch of a few percent neither
* reverses it far nor opens a gap that leaves the trim a step short.
* bit 0
XI0n tb0 thr0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XI0p tb0 thr0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XS0a gb0 tb0 vhl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, refills the gate after the tail kick
XS0b gb0 thr0 vll vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, refills the gate after the tail kick
XS0c ga0 tb0 vll vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, refills the gate after the tail kick
XS0d ga0 thr0 vhl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, refills the gate after the tail kick
XDA0 fp ga0 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit device, weight 1
XDB0 fn gb0 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit device, weight 1
* bit 1
XI1n tb1 thr1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XI1p tb1 thr1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XS1a gb1 tb1 vhl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XS1b gb1 thr1 vll vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XS1c ga1 tb1 vll vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XS1d ga1 thr1 vhl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XDA1 fp ga1 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit device, weight 2
XDB1 fn gb1 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit device, weight 2
* bit 2
XI2n tb2 thr2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XI2p tb2 thr2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XS2a gb2 tb2 vhl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 4 so gates settle alike
XS2b gb2 thr2 vll vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 4 so gates settle alike
XS2c ga2 tb2 vll vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 4 so gates settle alike
XS2d ga2 thr2 vhl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 4 so gates settle alike
XDA2 fp ga2 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit device, weight 4
XDB2 fn gb2 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit device, weight 4
* bit 3
XI3n tb3 thr3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XI3p tb3 thr3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XS3a gb3 tb3 vhl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 8 so gates settle alike
XS3b gb3 thr3 vll vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 8 so gates settle alike
XS3c ga3 tb3 vll vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 8 so gates settle alike
XS3d ga3 thr3 vhl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 8 so gates settle alike
XDA3 fp ga3 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit device, weight 8
XDB3 fn gb3 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit device, weight 8
* bit 4
XI4n tb4 thr4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XI4p tb4 thr4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XS4a gb4 tb4 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, refills the gate after the tail kick
XS4b gb4 thr4 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, refills the gate after the tail kick
XS4c ga4 tb4 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, refills the gate after the tail kick
XS4d ga4 thr4 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, refills the gate after the tail kick
XDA4 fp ga4 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit device, weight 1
XDB4 fn gb4 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit device, weight 1
* bits 5-7
* thr5 and thr6 with thr7 inverted count the upper three bits in offset binary, and their
* thermometer lines switch seven equal units of weight 2. At the midscale carry one such unit
* then turns against bit 4 and the fine bits, instead of bit 7 against bits 4-6, which cuts the
* mismatch of that step by about 2.2.
XI7n tb7 thr7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XI7p tb7 thr7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XT thr5 thr6 tb7 tc1 tc2 tc3 tc4 tc5 tc6 tc7 nc1 nc2 nc3 nc4 nc5 nc6 nc7 vdd vss thermo
* coarse unit 1, weight 2
XSa1 gcb1 nc1 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSb1 gcb1 tc1 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSc1 gca1 nc1 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSd1 gca1 tc1 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XDAC1 fp gca1 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
XDBC1 fn gcb1 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
* coarse unit 2, weight 2
XSa2 gcb2 nc2 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSb2 gcb2 tc2 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSc2 gca2 nc2 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSd2 gca2 tc2 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XDAC2 fp gca2 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
XDBC2 fn gcb2 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
* coarse unit 3, weight 2
XSa3 gcb3 nc3 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSb3 gcb3 tc3 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSc3 gca3 nc3 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSd3 gca3 tc3 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XDAC3 fp gca3 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
XDBC3 fn gcb3 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
* coarse unit 4, weight 2
XSa4 gcb4 nc4 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSb4 gcb4 tc4 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSc4 gca4 nc4 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSd4 gca4 tc4 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XDAC4 fp gca4 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
XDBC4 fn gcb4 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
* coarse unit 5, weight 2
XSa5 gcb5 nc5 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSb5 gcb5 tc5 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSc5 gca5 nc5 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSd5 gca5 tc5 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XDAC5 fp gca5 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
XDBC5 fn gcb5 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
* coarse unit 6, weight 2
XSa6 gcb6 nc6 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSb6 gcb6 tc6 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSc6 gca6 nc6 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSd6 gca6 tc6 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XDAC6 fp gca6 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
XDBC6 fn gcb6 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
* coarse unit 7, weight 2
XSa7 gcb7 nc7 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSb7 gcb7 tc7 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSc7 gca7 nc7 vlm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XSd7 gca7 tc7 vhm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, width follows weight 2 so gates settle alike
XDAC7 fp gca7 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
XDBC7 fn gcb7 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit devices, weight 2
* half-LSB pair that cancels the +1 of the balanced code
XDAF fp vhl tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one unit held high
XDBF fn vll tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one unit held low

.ends slicer
