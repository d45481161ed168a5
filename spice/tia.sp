* Common-gate TIA with active feedback

.subckt tia in out vb isink vdd vss

* Load the common-gate stage
XM1 out vb in vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ gm1 3.4 mS at 245 uA, minimum L keeps Cgd at out small
XR1 vdd out vss rsil w=0.5u l=147u $ 2 kohm, narrow for little capacitance at out

* Feed back from out to in
XM2 in out vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ gm2 0.5 mS at 36 uA, gm/ID 14

* Sink the input bias
XMS in isink vss vss sg13_lv_nmos w=1.3u l=0.5u ng=1 m=16 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 16 copies of the bias sink unit, gm/ID 9 for low noise

.ends tia
