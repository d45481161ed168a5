* Clock divider by 2, 4 and 8

* Inverter
.subckt clkdiv_inv a y vdd vss wn=0.3u wp=0.6u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u} $ set per instance
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u} $ about 2x wn for equal edges
.ends

* Two-input NAND
.subckt clkdiv_nand2 a b y vdd vss
XMNA y a mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.06p ps=1.4u pd=0.7u $ stacked pair, 2x a unit inverter
XMNB mid b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.06p ad=0.12p ps=0.7u pd=1.4u $ stacked pair, 2x a unit inverter
XMPA y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel, about a unit inverter
XMPB y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parallel, about a unit inverter
.ends

* Two-input NOR
.subckt clkdiv_nor2 a b y vdd vss
XMNA y a vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.066p ad=0.066p ps=1.04u pd=1.04u $ parallel, about a unit inverter
XMNB y b vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.066p ad=0.066p ps=1.04u pd=1.04u $ parallel, about a unit inverter
XMPA mid a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.12p ps=2.2u pd=1.1u $ stacked pair, 2x a unit inverter
XMPB y b mid vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.12p ad=0.24p ps=1.1u pd=2.2u $ stacked pair, 2x a unit inverter
.ends

* Transmission gate, on while gn is high
.subckt clkdiv_tg a b gn gp vdd vss
XMN a gn b vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.066p ad=0.066p ps=1.04u pd=1.04u $ near minimum, clock and select load
XMP a gp b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ passes the high level
.ends

* Flip-flop on the rising edge of cp, cleared (q low) while rstb is low
.subckt clkdiv_dffr d q cp cn rstb vdd vss

* master, open while cp is low
XTIN d master cn cp vdd vss clkdiv_tg
XGMASTER master rstb master_n vdd vss clkdiv_nand2
XIMKEEP master_n master_keep vdd vss clkdiv_inv wn=0.15u wp=0.22u $ keeper, minimum
XTMKEEP master_keep master cp cn vdd vss clkdiv_tg

* slave, open while cp is high
XTSLAVE master_n slave cp cn vdd vss clkdiv_tg
XISLAVE slave q vdd vss clkdiv_inv wn=0.3u wp=0.6u $ drives the count logic and the keeper
XGSKEEP q rstb slave_keep vdd vss clkdiv_nand2
XTSKEEP slave_keep slave cn cp vdd vss clkdiv_tg
.ends

* Flip-flop on the rising edge of cp, set (q high) while rst is high
.subckt clkdiv_dffs d q cp cn rst vdd vss

* master, open while cp is low
XTIN d master cn cp vdd vss clkdiv_tg
XGMASTER master rst master_n vdd vss clkdiv_nor2
XIMKEEP master_n master_keep vdd vss clkdiv_inv wn=0.15u wp=0.22u $ keeper, minimum
XTMKEEP master_keep master cp cn vdd vss clkdiv_tg

* slave, open while cp is high
XTSLAVE master_n slave cp cn vdd vss clkdiv_tg
XISLAVE slave q vdd vss clkdiv_inv wn=0.3u wp=0.6u $ drives the count logic and the keeper
XGSKEEP q rst slave_keep vdd vss clkdiv_nor2
XTSKEEP slave_keep slave cn cp vdd vss clkdiv_tg
.ends

.subckt clkdiv ck ck400 ck200 ck100 rstb vdd vss

* Clock phases
XCK1 ck ckb vdd vss clkdiv_inv wn=0.4u wp=0.8u $ small load on ckd
XCK2 ckb ckl vdd vss clkdiv_inv wn=0.4u wp=0.8u $ drives three stages

* Reset levels
XRST1 rstb rst vdd vss clkdiv_inv wn=0.3u wp=0.6u $ static level, any size
XRST2 rst rstl vdd vss clkdiv_inv wn=0.3u wp=0.6u $ static level, any size

* Synchronous count
* Bit 2 is kept inverted (count2b, set by reset) so that the three outputs
* leave through the same three inverters and rise together at count 4.
XB0 count0b count0 ckl ckb rstl vdd vss clkdiv_dffr
XB1 next1 count1 ckl ckb rstl vdd vss clkdiv_dffr
XB2 next2 count2b ckl ckb rst vdd vss clkdiv_dffs
XN0 count0 count0b vdd vss clkdiv_inv wn=0.3u wp=0.6u $ toggle feedback and output buffer input
XN1 count1 count1b vdd vss clkdiv_inv wn=0.3u wp=0.6u $ mux input and output buffer input
XN2 count2b count2 vdd vss clkdiv_inv wn=0.3u wp=0.6u $ mux input and output buffer input

* next1 = count1 xor count0
XM1A count1 next1 count0b count0 vdd vss clkdiv_tg
XM1B count1b next1 count0 count0b vdd vss clkdiv_tg

* next2 = count2b xor (count0 and count1)
XC01 count0 count1 carryb vdd vss clkdiv_nand2
XC01N carryb carry vdd vss clkdiv_inv wn=0.3u wp=0.6u $ mux select
XM2A count2b next2 carryb carry vdd vss clkdiv_tg
XM2B count2 next2 carry carryb vdd vss clkdiv_tg

* Output buffers
XO400A count0b ck400m vdd vss clkdiv_inv wn=0.3u wp=0.6u $ fanout 2 into the driver
XO400B ck400m ck400 vdd vss clkdiv_inv wn=0.6u wp=1.2u $ no deserialiser load, 10 fF estimate
XO200A count1b ck200m vdd vss clkdiv_inv wn=0.4u wp=0.8u $ fanout 4 into the driver
XO200B ck200m ck200 vdd vss clkdiv_inv wn=1.6u wp=3.2u $ 30 fF logic load, both deserialisers and their wire
XO100A count2 ck100m vdd vss clkdiv_inv wn=0.3u wp=0.6u $ fanout 3 into the driver
XO100B ck100m ck100 vdd vss clkdiv_inv wn=1u wp=2u $ about 50 fF to the logic as routed
.ends
