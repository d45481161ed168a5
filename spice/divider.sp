* TIA input-current divider

.subckt divider in vb isink divide vdd vss

* Take twice M1's share of the input current when divide is high
* Md's drain has its own load of R1/2, so Md sees M1's VDS at every light level and the split
* stays 2:1. With the drain at vdd, M1's moving VDS moved the split by 8% over the light range.
XMD outd gd in vss sg13_lv_nmos w=64u l=0.13u ng=32 as=12.16p ad=12.76p ps=76.16u pd=80.76u $ twice M1 at its density, drains outer
XRDA vdd rda vss rsil w=0.5u l=35.38u m=2 $ two copies of R1's rows in parallel
XRDB rda rdb vss rsil w=0.5u l=35.38u m=2
XRDC rdb outd vss rsil w=0.5u l=35.38u m=2
XMDS in gs vss vss sg13_lv_nmos w=1.3u l=0.5u ng=1 m=25 as=0.271p ad=0.247p ps=1.88u pd=1.68u $ about twice M1's current in sink units
XCD gd vss cap_cmim w=22u l=22u $ 0.5 pF holds Md's gate at AC ground

* Switch the divider by its gates
XIP divb divide vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
XIN divb divide vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
XPG gd divb vb vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ passes vb near 0.95 V, where an NMOS would be off
XNG gd divb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds Md off
XNS gs divide isink vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes the sink gate line
XNT gs divb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the divider's sink off

* wire to the TIA input
XWI in vss cparasitic c=5f $ about 50 um of route beside the pad line

.ends divider
