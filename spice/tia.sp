* Common-gate TIA with active feedback

.subckt tia in out vb isink isinkf vdd vss

* Load the common-gate stage
XM1 out vb in vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ gm1 near 3 mS at 220 uA, minimum L keeps Cgd at the drain small
XR1A vdd r1a vss rsil w=0.5u l=35.38u $ R1 1.5 kohm in three drawn rows, narrow for little capacitance
XR1B r1a r1b vss rsil w=0.5u l=35.38u $ rows 1.3 um short in all, for the heads that the one-row copies in bias lack
XR1C r1b out vss rsil w=0.5u l=35.38u

* Shift the drain down to M2's gate
* M2 then sees the drop across R1 plus the follower's VGS, so it can run at several times its
* signal share with rsil degeneration and stay on at the top of the light.
XMF vdd out g2 vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.12p ad=9.72p ps=57.12u pd=61.72u $ weak inversion for a low VGS, sources inner to keep g2 small
XMFS g2 isinkf vss vss sg13_lv_nmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u $ 23 uA in weak inversion, saturated at 0.07 V less than on the zeros at slow

* Feed back from the follower to in
XRS2 vdd s2 vss rsil w=0.5u l=46u $ 0.64 kohm, about gm2 times its value, linearises M2 and tracks R1
XM2 in g2 s2 vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 200 uA, gm/ID 8, drains inner

* Sink the input bias
XMS in isink vss vss sg13_lv_nmos w=1.3u l=0.5u ng=1 m=24 as=0.263p ad=0.247p ps=1.81u pd=1.68u $ 24 copies of the bias sink unit, gm/ID 9 for low noise

.ends tia
