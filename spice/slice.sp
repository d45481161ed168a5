* Sumlux receive slice
.subckt slice pad ck0 ck180 iref rstb
+ rdac0 rdac1 rdac2 rdac3 rdac4 rdac5 rdac6 rdac7 rs0 rs1 cs0 cs1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero sgain0 sgain1 divide0 divide1 load0 load1
+ d0thr0 d0thr1 d0thr2 d0thr3 d0thr4 d0thr5 d0thr6 d0thr7
+ e0thr0 e0thr1 e0thr2 e0thr3 e0thr4 e0thr5 e0thr6 e0thr7
+ d1thr0 d1thr1 d1thr2 d1thr3 d1thr4 d1thr5 d1thr6 d1thr7
+ e1thr0 e1thr1 e1thr2 e1thr3 e1thr4 e1thr5 e1thr6 e1thr7
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7
+ ck200 ck100 vdd vss

* front end and CTLE
Xafe pad ctlep ctlen rdac0 rdac1 rdac2 rdac3 rdac4 rdac5 rdac6 rdac7 rs0 rs1 cs0 cs1 divide0 divide1 load0 load1 iref isume isumo vdd vss afe

* DFE and slicers
Xdfe ctlep ctlen tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero sgain0 sgain1
+ d0thr0 d0thr1 d0thr2 d0thr3 d0thr4 d0thr5 d0thr6 d0thr7
+ e0thr0 e0thr1 e0thr2 e0thr3 e0thr4 e0thr5 e0thr6 e0thr7
+ d1thr0 d1thr1 d1thr2 d1thr3 d1thr4 d1thr5 d1thr6 d1thr7
+ e1thr0 e1thr1 e1thr2 e1thr3 e1thr4 e1thr5 e1thr6 e1thr7
+ cke cko isume isumo d0 e0 d1 e1 vdd vss dfe

* clocks
Xclkbuf ck0 ck180 cke cko ckd vdd vss clkbuf
Xclkdiv ckd ck400 ck200 ck100 rstb vdd vss clkdiv

* deserialisers for data and error
Xdeserd d0 d1 cke cko ck200 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 vdd vss deser
Xdesere e0 e1 cke cko ck200 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 vdd vss deser
.ends slice
