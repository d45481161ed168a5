* Written by bench/blocks/transient.py example(): long fibre at 200 uA pp, rdac 79, ctle 5, gain 2, divide 0, load 3, tap 0, thr_d0 0, thr_e0 0, thr_d1 0, thr_e1 0, clock phase 100 ps, 192 bits of PRBS7
.param pp=200u
.param clock_delay=75.000p
.param stop=1.22e-07
.csparam pp={pp}
.csparam clock_delay={clock_delay}
.csparam stop={stop}
Vbits bitsrc 0 pwl(
+ 0.000000e+00 0 3.730000e-09 0 3.770000e-09 1 4.355000e-09 1 4.395000e-09 0 7.480000e-09 0
+ 7.520000e-09 1 8.730000e-09 1 8.770000e-09 0 1.123000e-08 0 1.127000e-08 1 1.185500e-08 1
+ 1.189500e-08 0 1.248000e-08 0 1.252000e-08 1 1.310500e-08 1 1.314500e-08 0 1.498000e-08 0
+ 1.502000e-08 1 1.748000e-08 1 1.752000e-08 0 1.873000e-08 0 1.877000e-08 1 1.935500e-08 1
+ 1.939500e-08 0 2.123000e-08 0 2.127000e-08 1 2.185500e-08 1 2.189500e-08 0 2.248000e-08 0
+ 2.252000e-08 1 2.373000e-08 1 2.377000e-08 0 2.498000e-08 0 2.502000e-08 1 2.685500e-08 1
+ 2.689500e-08 0 2.748000e-08 0 2.752000e-08 1 2.810500e-08 1 2.814500e-08 0 2.873000e-08 0
+ 2.877000e-08 1 2.935500e-08 1 2.939500e-08 0 3.060500e-08 0 3.064500e-08 1 3.373000e-08 1
+ 3.377000e-08 0 3.435500e-08 0 3.439500e-08 1 3.498000e-08 1 3.502000e-08 0 3.748000e-08 0
+ 3.752000e-08 1 3.935500e-08 1 3.939500e-08 0 4.123000e-08 0 4.127000e-08 1 4.185500e-08 1
+ 4.189500e-08 0 4.310500e-08 0 4.314500e-08 1 4.373000e-08 1 4.377000e-08 0 4.498000e-08 0
+ 4.502000e-08 1 4.623000e-08 1 4.627000e-08 0 4.685500e-08 0 4.689500e-08 1 4.810500e-08 1
+ 4.814500e-08 0 4.873000e-08 0 4.877000e-08 1 4.935500e-08 1 4.939500e-08 0 4.998000e-08 0
+ 5.002000e-08 1 5.123000e-08 1 5.127000e-08 0 5.185500e-08 0 5.189500e-08 1 5.435500e-08 1
+ 5.439500e-08 0 5.498000e-08 0 5.502000e-08 1 5.623000e-08 1 5.627000e-08 0 5.810500e-08 0
+ 5.814500e-08 1 5.935500e-08 1 5.939500e-08 0 5.998000e-08 0 6.002000e-08 1 6.060500e-08 1
+ 6.064500e-08 0 6.185500e-08 0 6.189500e-08 1 6.248000e-08 1 6.252000e-08 0 6.310500e-08 0
+ 6.314500e-08 1 6.498000e-08 1 6.502000e-08 0 6.560500e-08 0 6.564500e-08 1 6.748000e-08 1
+ 6.752000e-08 0 6.873000e-08 0 6.877000e-08 1 6.998000e-08 1 7.002000e-08 0 7.123000e-08 0
+ 7.127000e-08 1 7.185500e-08 1 7.189500e-08 0 7.248000e-08 0 7.252000e-08 1 7.310500e-08 1
+ 7.314500e-08 0 7.373000e-08 0 7.377000e-08 1 7.435500e-08 1 7.439500e-08 0 7.498000e-08 0
+ 7.502000e-08 1 7.935500e-08 1 7.939500e-08 0 8.310500e-08 0 8.314500e-08 1 8.373000e-08 1
+ 8.377000e-08 0 8.685500e-08 0 8.689500e-08 1 8.810500e-08 1 8.814500e-08 0 9.060500e-08 0
+ 9.064500e-08 1 9.123000e-08 1 9.127000e-08 0 9.185500e-08 0 9.189500e-08 1 9.248000e-08 1
+ 9.252000e-08 0 9.435500e-08 0 9.439500e-08 1 9.685500e-08 1 9.689500e-08 0 9.810500e-08 0
+ 9.814500e-08 1 9.873000e-08 1 9.877000e-08 0 1.006050e-07 0 1.006450e-07 1 1.012300e-07 1
+ 1.012700e-07 0 1.018550e-07 0 1.018950e-07 1 1.031050e-07 1 1.031450e-07 0 1.043550e-07 0
+ 1.043950e-07 1 1.062300e-07 1 1.062700e-07 0 1.068550e-07 0 1.068950e-07 1 1.074800e-07 1
+ 1.075200e-07 0 1.081050e-07 0 1.081450e-07 1 1.087300e-07 1 1.087700e-07 0 1.099800e-07 0
+ 1.100200e-07 1 1.131050e-07 1 1.131450e-07 0 1.137300e-07 0 1.137700e-07 1 1.143550e-07 1
+ 1.143950e-07 0 1.168550e-07 0 1.168950e-07 1 1.187300e-07 1 1.187700e-07 0 1.200000e-07 0 )
Xchannel bits x channel_long
Xslice pad ck0 ck180 iref rstb
+ vdd vdd vdd vdd vss vss vdd vss vdd vss vdd vss
+ vss vss vss vss vss vss vss vss vss vdd vss vss
+ vdd vdd vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss dq0 dq1
+ dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5
+ eq6 eq7 ck200 ck100 vdd vss slice
Xloaddq0 loaddq0 dq0 vlogic vss sg13g2_inv_1
Xloaddq1 loaddq1 dq1 vlogic vss sg13g2_inv_1
Xloaddq2 loaddq2 dq2 vlogic vss sg13g2_inv_1
Xloaddq3 loaddq3 dq3 vlogic vss sg13g2_inv_1
Xloaddq4 loaddq4 dq4 vlogic vss sg13g2_inv_1
Xloaddq5 loaddq5 dq5 vlogic vss sg13g2_inv_1
Xloaddq6 loaddq6 dq6 vlogic vss sg13g2_inv_1
Xloaddq7 loaddq7 dq7 vlogic vss sg13g2_inv_1
Xloadeq0 loadeq0 eq0 vlogic vss sg13g2_inv_1
Xloadeq1 loadeq1 eq1 vlogic vss sg13g2_inv_1
Xloadeq2 loadeq2 eq2 vlogic vss sg13g2_inv_1
Xloadeq3 loadeq3 eq3 vlogic vss sg13g2_inv_1
Xloadeq4 loadeq4 eq4 vlogic vss sg13g2_inv_1
Xloadeq5 loadeq5 eq5 vlogic vss sg13g2_inv_1
Xloadeq6 loadeq6 eq6 vlogic vss sg13g2_inv_1
Xloadeq7 loadeq7 eq7 vlogic vss sg13g2_inv_1
Xload200 load200 ck200 vlogic vss sg13g2_inv_4
Xload100 load100 ck100 vlogic vss sg13g2_inv_2
