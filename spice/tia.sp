* Common-gate TIA with active feedback

.subckt tia in out vb isink vdd vss

* Load the common-gate stage
XM1 drain vb in vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ gm1 3.4 mS at 245 uA, minimum L keeps Cgd at the drain small

* Take the output from a tap at three quarters of R1, so that it sits a quarter of VSG2
* above the drain. This keeps the CTLE tail in saturation on the long fibre's zeros at
* ss, 1.14 V, 0 C, at the cost of 2.5 dB of transimpedance.
XR1A vdd r1a vss rsil w=0.5u l=35.38u $ upper three quarters of R1 in three drawn rows, narrow for little capacitance
XR1B r1a r1b vss rsil w=0.5u l=35.38u $ 3.9 um short in all, for the heads that the one-row copies in bias lack
XR1C r1b out vss rsil w=0.5u l=35.38u
XR1D out drain vss rsil w=0.5u l=37u $ lower quarter, 2 kohm in all with XR1A to XR1C

* Feed back from the drain to in
XM2 in drain vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ gm2 0.5 mS at 36 uA, gm/ID 14

* Sink the input bias
XMS in isink vss vss sg13_lv_nmos w=1.3u l=0.5u ng=1 m=16 as=0.271p ad=0.247p ps=1.88u pd=1.68u $ 16 copies of the bias sink unit, gm/ID 9 for low noise

.ends tia
