* Behavioural stand-ins for lane bring-up
* Same names and ports as the blocks in spice/. These serve only to bring the
* lane script up before the transistor blocks exist, and are never part of the
* lane that is signed off.

.model sb_adc adc_bridge(in_low=0.6 in_high=0.6)
.model sb_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model sb_dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=20p fall_delay=20p)
.model sb_inv d_inverter(rise_delay=10p fall_delay=10p)

.subckt pad_esd pad core vdd vss
R1 pad core 1
C1 pad vss 150f
.ends pad_esd

* input resistance 1/(2 gm1), transimpedance R1/2, drain pole from R1 and 60 fF
.subckt tia in out vb isink vdd vss
Rin in vx 114
Vx vx vss 0.35
Bo ob vss V = 0.7 + 1000*(v(in)-0.35)/114
Ro ob out 1k
Co out vss 60f
Rvb vb vss 1meg
Risink isink vss 1meg
.ends tia

.subckt rdac out code0 code1 code2 code3 code4 code5 code6 code7 iref vdd vss
B1 out vss I = 2.5u*((v(code0)>0.6?1:0) + (v(code1)>0.6?2:0) + (v(code2)>0.6?4:0)
+ + (v(code3)>0.6?8:0) + (v(code4)>0.6?16:0) + (v(code5)>0.6?32:0)
+ + (v(code6)>0.6?64:0) + (v(code7)>0.6?128:0))
Riref iref vss 25k
.ends rdac

.subckt bias iref vb isink repsink irdac ictle1 ictle2 isume isumo vdd vss
Riref iref vss 25k
Rvb vb vss 1meg
Risink isink vss 1meg
Irep repsink vss 32u
Crep repsink vss 350f
I1 vdd irdac 20u
I2 vdd ictle1 20u
I3 vdd ictle2 20u
I4 vdd isume 20u
I5 vdd isumo 20u
.ends bias

* flat gain of 1.5 with a 2 GHz pole
.subckt ctle_stage inp inn outp outn rs0 rs1 cs0 cs1 load0 load1 ibias vdd vss
Bp op vss V = 0.8 + 0.75*(v(inp)-v(inn))
Bn on vss V = 0.8 - 0.75*(v(inp)-v(inn))
Rp op outp 1k
Rn on outn 1k
Cp outp vss 80f
Cn outn vss 80f
Rb ibias vss 25k
.ends ctle_stage

* gain of 1 plus a tap of 2 mV a code
.subckt summer inp inn tapp tapn tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero outp outn ibias vdd vss
Bd dv vss V = (v(zero)>0.6 ? 0 : 1)*((v(inp)-v(inn))
+ - (v(tap6)>0.6 ? -1 : 1)*2m*((v(tap0)>0.6?1:0) + (v(tap1)>0.6?2:0) + (v(tap2)>0.6?4:0)
+ + (v(tap3)>0.6?8:0) + (v(tap4)>0.6?16:0) + (v(tap5)>0.6?32:0))*(v(tapp)-v(tapn))/1.2)
Bp op vss V = 0.85 + 0.5*v(dv)
Bn on vss V = 0.85 - 0.5*v(dv)
Rp op outp 1k
Rn on outn 1k
Cp outp vss 50f
Cn outn vss 50f
Rb ibias vss 25k
.ends summer

* edge-triggered decision on the rising clock, threshold 2 mV a code
.subckt slicer inp inn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 ck q qb vdd vss
Bc cmp vss V = (v(inp) - v(inn) - 2m*((v(thr0)>0.6?1:0) + (v(thr1)>0.6?2:0) + (v(thr2)>0.6?4:0)
+ + (v(thr3)>0.6?8:0) + (v(thr4)>0.6?16:0) + (v(thr5)>0.6?32:0) + (v(thr6)>0.6?64:0)
+ - (v(thr7)>0.6?128:0))) > 0 ? 1.2 : 0
Aadc [cmp ck] [dcmp dck] sb_adc
Aff dcmp dck NULL NULL dq dqb sb_dff
Adac [dq dqb] [q qb] sb_dac
.ends slicer

.subckt clkbuf ck0 ck180 cke cko ckd vdd vss
Aadc [ck0 ck180] [d0 d180] sb_adc
Ab0 d0 de sb_inv
Ab1 de dee sb_inv
Ab2 d180 do sb_inv
Ab3 do doo sb_inv
Adac [dee doo dee] [cke cko ckd] sb_dac
.ends clkbuf

.subckt clkdiv ck ck400 ck200 ck100 rstb vdd vss
Aadc [ck rstb] [dck drstb] sb_adc
Ainv drstb drst sb_inv
Ad1 d400b dck NULL drst d400 d400b sb_dff
Ad2 d200b d400 NULL drst d200 d200b sb_dff
Ad3 d100b d200 NULL drst d100 d100b sb_dff
Adac [d400 d200 d100] [ck400 ck200 ck100] sb_dac
.ends clkdiv

* shift on each stream's falling clock, load 300 ps after ck200 rises
.subckt deser de do cke cko ck200 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
Rdl ck200 ckl 3k
Cdl ckl vss 100f
Aadc [de do cke cko ckl] [dde ddo dcke dcko dld] sb_adc
Aie dcke ncke sb_inv
Aio dcko ncko sb_inv
Ae0 dde ncke NULL NULL e0 NULL sb_dff
Ae1 e0 ncke NULL NULL e1 NULL sb_dff
Ae2 e1 ncke NULL NULL e2 NULL sb_dff
Ae3 e2 ncke NULL NULL e3 NULL sb_dff
Ao0 ddo ncko NULL NULL o0 NULL sb_dff
Ao1 o0 ncko NULL NULL o1 NULL sb_dff
Ao2 o1 ncko NULL NULL o2 NULL sb_dff
Ao3 o2 ncko NULL NULL o3 NULL sb_dff
Aq0 e3 dld NULL NULL w0 NULL sb_dff
Aq1 o3 dld NULL NULL w1 NULL sb_dff
Aq2 e2 dld NULL NULL w2 NULL sb_dff
Aq3 o2 dld NULL NULL w3 NULL sb_dff
Aq4 e1 dld NULL NULL w4 NULL sb_dff
Aq5 o1 dld NULL NULL w5 NULL sb_dff
Aq6 e0 dld NULL NULL w6 NULL sb_dff
Aq7 o0 dld NULL NULL w7 NULL sb_dff
Adac [w0 w1 w2 w3 w4 w5 w6 w7] [q0 q1 q2 q3 q4 q5 q6 q7] sb_dac
.ends deser
