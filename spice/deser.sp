* 1:8 deserialiser

* Inverter
.subckt deser_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
XMN y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u} $ set per instance
XMP y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u} $ about 2x wn for equal edges
.ends

* Transmission gate, on while gn is high
.subckt deser_tg a b gn gp vdd vss
XMN a gn b vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.066p ad=0.066p ps=1.04u pd=1.04u $ near minimum, every gate loads a clock
XMP a gp b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ passes the high level, near minimum for the clock
.ends

* Flip-flop on the rising edge of cp, cn is its complement
.subckt deser_dff d q cp cn vdd vss

* master, open while cp is low
XTIN d master cn cp vdd vss deser_tg
XIMASTER master master_n vdd vss deser_inv wn=0.3u wp=0.5u $ drives the slave gate and the master keeper
XIMKEEP master_n master_keep vdd vss deser_inv wn=0.15u wp=0.22u $ keeper, minimum
XTMKEEP master_keep master cp cn vdd vss deser_tg

* slave, open while cp is high
XTSLAVE master_n slave cp cn vdd vss deser_tg
XISLAVE slave q vdd vss deser_inv wn=0.3u wp=0.6u $ drives the next stage and the slave keeper
XISKEEP q slave_keep vdd vss deser_inv wn=0.15u wp=0.22u $ keeper, minimum
XTSKEEP slave_keep slave cn cp vdd vss deser_tg
.ends

.subckt deser de do cke cko ck200 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* Local clock phases
* Both slicer clocks are delayed by about a fifth of a cycle (4 long-channel
* stages, 260 ps typical) before they reach the stages. ck200 arrives 300 to
* 600 ps after the cke rising edge, so without the delay the shift stages
* would move only 110 ps after the word register samples them at slow.
* The delay also centres the first stages in the slicer output window.
XDE1 cke cked1 vdd vss deser_inv wn=0.3u wp=0.6u l=0.3u $ delay stage, long L for 65 ps at minimum power
XDE2 cked1 cked2 vdd vss deser_inv wn=0.3u wp=0.6u l=0.3u $ delay stage
XDE3 cked2 cked3 vdd vss deser_inv wn=0.3u wp=0.6u l=0.3u $ delay stage
XDE4 cked3 cked4 vdd vss deser_inv wn=0.3u wp=0.6u l=0.3u $ delay stage
XCKE1 cked4 ckeb vdd vss deser_inv wn=1u wp=2u $ drives ckel and 10 stages, about 20 fF
XCKE2 ckeb ckel vdd vss deser_inv wn=1u wp=2u $ drives 10 stages, about 20 fF
XDO1 cko ckod1 vdd vss deser_inv wn=0.3u wp=0.6u l=0.3u $ delay stage, matches the cke delay
XDO2 ckod1 ckod2 vdd vss deser_inv wn=0.3u wp=0.6u l=0.3u $ delay stage
XDO3 ckod2 ckod3 vdd vss deser_inv wn=0.3u wp=0.6u l=0.3u $ delay stage
XDO4 ckod3 ckod4 vdd vss deser_inv wn=0.3u wp=0.6u l=0.3u $ delay stage
XCKO1 ckod4 ckob vdd vss deser_inv wn=0.5u wp=1u $ one stage and ckol
XCKO2 ckob ckol vdd vss deser_inv wn=0.3u wp=0.6u $ one stage only
XCKW1 ck200 ck200b vdd vss deser_inv wn=0.4u wp=0.8u $ small load on ck200
XCKW2 ck200b ck200l vdd vss deser_inv wn=0.8u wp=1.6u $ drives the 8-bit word register

* Input buffers
XINE de deb vdd vss deser_inv wn=0.3u wp=0.6u $ keeps master kickback off the slicer latch
XINO do dob vdd vss deser_inv wn=0.3u wp=0.6u $ keeps master kickback off the slicer latch

* Even stream, retime and four stages on the falling edge of cke
XE1 deb even1 ckeb ckel vdd vss deser_dff
XE2 even1 even2 ckeb ckel vdd vss deser_dff
XE3 even2 even3 ckeb ckel vdd vss deser_dff
XE4 even3 even4 ckeb ckel vdd vss deser_dff
XE5 even4 even5 ckeb ckel vdd vss deser_dff

* Odd stream, retime on the falling edge of cko
* The odd bits are taken in the middle of their window and then moved to
* the cke falling-edge domain. All eight word bits then settle half a cke
* cycle away from the rising edge of ck200, which comes from the same clock.
XO0 dob odd0 ckob ckol vdd vss deser_dff
XO1 odd0 odd1 ckeb ckel vdd vss deser_dff
XO2 odd1 odd2 ckeb ckel vdd vss deser_dff
XO3 odd2 odd3 ckeb ckel vdd vss deser_dff
XO4 odd3 odd4 ckeb ckel vdd vss deser_dff

* Word register on the rising edge of ck200
XW0 even5 word0 ck200l ck200b vdd vss deser_dff
XW1 odd4 word1 ck200l ck200b vdd vss deser_dff
XW2 even4 word2 ck200l ck200b vdd vss deser_dff
XW3 odd3 word3 ck200l ck200b vdd vss deser_dff
XW4 even3 word4 ck200l ck200b vdd vss deser_dff
XW5 odd2 word5 ck200l ck200b vdd vss deser_dff
XW6 even2 word6 ck200l ck200b vdd vss deser_dff
XW7 odd1 word7 ck200l ck200b vdd vss deser_dff

* Output drivers, undo the input inversion
XQ0 word0 q0 vdd vss deser_inv wn=0.3u wp=0.6u $ 3 fF logic input plus wire
XQ1 word1 q1 vdd vss deser_inv wn=0.3u wp=0.6u $ 3 fF logic input plus wire
XQ2 word2 q2 vdd vss deser_inv wn=0.3u wp=0.6u $ 3 fF logic input plus wire
XQ3 word3 q3 vdd vss deser_inv wn=0.3u wp=0.6u $ 3 fF logic input plus wire
XQ4 word4 q4 vdd vss deser_inv wn=0.3u wp=0.6u $ 3 fF logic input plus wire
XQ5 word5 q5 vdd vss deser_inv wn=0.3u wp=0.6u $ 3 fF logic input plus wire
XQ6 word6 q6 vdd vss deser_inv wn=0.3u wp=0.6u $ 3 fF logic input plus wire
XQ7 word7 q7 vdd vss deser_inv wn=0.3u wp=0.6u $ 3 fF logic input plus wire

* Wire estimates
XCEB ckeb vss cparasitic c=5f $ clock wire along 10 stages
XCEL ckel vss cparasitic c=5f $ clock wire along 10 stages
XCWB ck200b vss cparasitic c=4f $ clock wire along the word register
XCWL ck200l vss cparasitic c=4f $ clock wire along the word register
.ends
