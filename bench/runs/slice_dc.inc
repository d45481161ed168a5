* Written by bench/blocks/dc.py example(): long fibre at 200 uA pp, ctle 5, gain 2, divide 0, load 3
.param pp=200u
.param clock_delay=75.000p
.param rdac_mean=79
.param rdac_first=35
.param rdac_last=43
.param tap_code=20
.param tap_light=0.25
.param light_step=0.1
.param tap_stop=6e-09
.param curve_start=-0.3
.param curve_stop=1.3
.param curve_step=0.02
.param noise_start=1e+06
.param noise_stop=2e+10
.csparam pp={pp}
.csparam clock_delay={clock_delay}
.csparam rdac_mean={rdac_mean}
.csparam rdac_first={rdac_first}
.csparam rdac_last={rdac_last}
.csparam tap_code={tap_code}
.csparam tap_light={tap_light}
.csparam light_step={light_step}
.csparam tap_stop={tap_stop}
.csparam curve_start={curve_start}
.csparam curve_stop={curve_stop}
.csparam curve_step={curve_step}
.csparam noise_start={noise_start}
.csparam noise_stop={noise_stop}
Xslice pad ck0 ck180 iref rstb
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdd vss vdd vss
+ tb0 tb1 tb2 tb3 tb4 tb5 vdd vss vss vdd vss vss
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
* name M2's fingers for the deck's saves
.control
set feedback = ( xm2 )
.endc
