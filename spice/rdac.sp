* Mean-current DAC

.subckt rdac out code0 code1 code2 code3 code4 code5 code6 code7 iref vdd vss

* Mirror the reference
XMR iref iref sr vss sg13_lv_nmos w=0.3u l=1u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ four units at 10 uA
XWR sr vdd vss vss sg13_lv_nmos w=0.6u l=0.13u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ always-on copy of a unit switch

* Filter the gate line
* The reference noise reaches the output with a gain of up to 64, so the gate line is filtered hard.
* What is left is about kT/C on the line, hence the large capacitor.
XMF iref vdd gate vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ several hundred kohm in triode
XCF gate vss cap_cmim w=52u l=52u $ 4 pF

* Switch bit 0
XU0 out gate s0 vss sg13_lv_nmos w=0.3u l=1u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2.5 uA unit, gm/ID about 8.5, L for noise and matching
XW0 s0 code0 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ source switch, about 2 mV drop a unit

* Switch bit 1
XU1 out gate s1 vss sg13_lv_nmos w=0.3u l=1u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW1 s1 code1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Switch bit 2
XU2 out gate s2 vss sg13_lv_nmos w=0.3u l=1u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW2 s2 code2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Switch bit 3
XU3 out gate s3 vss sg13_lv_nmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW3 s3 code3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Switch bit 4
XU4 out gate s4 vss sg13_lv_nmos w=0.3u l=1u m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW4 s4 code4 vss vss sg13_lv_nmos w=0.6u l=0.13u m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Switch bit 5
XU5 out gate s5 vss sg13_lv_nmos w=0.3u l=1u m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW5 s5 code5 vss vss sg13_lv_nmos w=0.6u l=0.13u m=32 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Switch bit 6
XU6 out gate s6 vss sg13_lv_nmos w=0.3u l=1u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW6 s6 code6 vss vss sg13_lv_nmos w=0.6u l=0.13u m=64 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Switch bit 7
XU7 out gate s7 vss sg13_lv_nmos w=0.3u l=1u m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW7 s7 code7 vss vss sg13_lv_nmos w=0.6u l=0.13u m=128 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends rdac
