* Slicer block latches

* levels of a signed 8-bit threshold code
.func thr_level(code, bit) {vdd * code_bit(code + 256 * (code < 0), bit)}

* threshold codes
Vd0t0 d0t0 0 {thr_level(code_d0, 0)}
Vd0t1 d0t1 0 {thr_level(code_d0, 1)}
Vd0t2 d0t2 0 {thr_level(code_d0, 2)}
Vd0t3 d0t3 0 {thr_level(code_d0, 3)}
Vd0t4 d0t4 0 {thr_level(code_d0, 4)}
Vd0t5 d0t5 0 {thr_level(code_d0, 5)}
Vd0t6 d0t6 0 {thr_level(code_d0, 6)}
Vd0t7 d0t7 0 {thr_level(code_d0, 7)}
Ve0t0 e0t0 0 {thr_level(code_e0, 0)}
Ve0t1 e0t1 0 {thr_level(code_e0, 1)}
Ve0t2 e0t2 0 {thr_level(code_e0, 2)}
Ve0t3 e0t3 0 {thr_level(code_e0, 3)}
Ve0t4 e0t4 0 {thr_level(code_e0, 4)}
Ve0t5 e0t5 0 {thr_level(code_e0, 5)}
Ve0t6 e0t6 0 {thr_level(code_e0, 6)}
Ve0t7 e0t7 0 {thr_level(code_e0, 7)}
Vd1t0 d1t0 0 {thr_level(code_d1, 0)}
Vd1t1 d1t1 0 {thr_level(code_d1, 1)}
Vd1t2 d1t2 0 {thr_level(code_d1, 2)}
Vd1t3 d1t3 0 {thr_level(code_d1, 3)}
Vd1t4 d1t4 0 {thr_level(code_d1, 4)}
Vd1t5 d1t5 0 {thr_level(code_d1, 5)}
Vd1t6 d1t6 0 {thr_level(code_d1, 6)}
Vd1t7 d1t7 0 {thr_level(code_d1, 7)}
Ve1t0 e1t0 0 {thr_level(code_e1, 0)}
Ve1t1 e1t1 0 {thr_level(code_e1, 1)}
Ve1t2 e1t2 0 {thr_level(code_e1, 2)}
Ve1t3 e1t3 0 {thr_level(code_e1, 3)}
Ve1t4 e1t4 0 {thr_level(code_e1, 4)}
Ve1t5 e1t5 0 {thr_level(code_e1, 5)}
Ve1t6 e1t6 0 {thr_level(code_e1, 6)}
Ve1t7 e1t7 0 {thr_level(code_e1, 7)}

* slicers
Xd0 sume_p sume_n d0t0 d0t1 d0t2 d0t3 d0t4 d0t5 d0t6 d0t7 cke d0 d0b vsl 0 slicer
Xe0 erre_p erre_n e0t0 e0t1 e0t2 e0t3 e0t4 e0t5 e0t6 e0t7 cke e0 e0b vsl 0 slicer
Xd1 sumo_p sumo_n d1t0 d1t1 d1t2 d1t3 d1t4 d1t5 d1t6 d1t7 cko d1 d1b vsl 0 slicer
Xe1 erro_p erro_n e1t0 e1t1 e1t2 e1t3 e1t4 e1t5 e1t6 e1t7 cko e1 e1b vsl 0 slicer

* deserialiser inputs and route on every output, tap gates of the other half on d1
Xld0 d0 0 cparasitic c=3f
Xld0b d0b 0 cparasitic c=3f
Xle0 e0 0 cparasitic c=3f
Xle0b e0b 0 cparasitic c=3f
Xld1 d1 0 cparasitic c=9f
Xld1b d1b 0 cparasitic c=9f
Xle1 e1 0 cparasitic c=3f
Xle1b e1b 0 cparasitic c=3f

* skip the plain Newton attempt, which never converged here
.options noopiter
