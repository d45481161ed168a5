* StrongARM slicer with renamed inner nets

.subckt slicer inp inn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 ck q qb vdd vss
XA left inp src vss sg13_lv_nmos w=5u l=0.13u ng=2 $ input pair
XB right inn src vss sg13_lv_nmos
+ w=5u l=0.13u ng=2
XT src ck vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XN1 up dn left vss sg13_lv_nmos w=2.5u l=0.13u
XN2 dn up right vss sg13_lv_nmos w=2.5u l=0.13u
XP1 up dn vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XP2 dn up vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XPRE left ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPRF right ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XAUX left thr0 src vss sg13_lv_nmos w=0.15u l=0.13u ; threshold device
XC left vss cap_cmim w=2u l=2u
XQ q up vss vss sg13_lv_nmos w=1u l=0.13u
XQB qb dn vss vss sg13_lv_nmos w=1u l=0.13u
.ends slicer
