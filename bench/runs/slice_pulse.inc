* Written by bench/blocks/pulse.py example(): long fibre at 200 uA pp, ctle 5, gain 2, divide 0, load 3, tap 0
.param pp=200u
.param clock_delay=75.000p
.param stop=1.325e-08
.param step=2e-11
.csparam pp={pp}
.csparam clock_delay={clock_delay}
.csparam stop={stop}
.csparam step={step}
Vbits bitsrc 0 pwl(
+ 0.000000e+00 0 4.980000e-09 0 5.020000e-09 1 5.605000e-09 1 5.645000e-09 0 1.125000e-08 0 )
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
