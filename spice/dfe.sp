* Sumlux half-rate one-tap DFE
.subckt dfe inp inn tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero sgain0 sgain1
+ d0thr0 d0thr1 d0thr2 d0thr3 d0thr4 d0thr5 d0thr6 d0thr7
+ e0thr0 e0thr1 e0thr2 e0thr3 e0thr4 e0thr5 e0thr6 e0thr7
+ d1thr0 d1thr1 d1thr2 d1thr3 d1thr4 d1thr5 d1thr6 d1thr7
+ e1thr0 e1thr1 e1thr2 e1thr3 e1thr4 e1thr5 e1thr6 e1thr7
+ cke cko isume isumo d0 e0 d1 e1 vdd vss

* Give the data and error slicers of each half a summer of their own, tapped by the
* other half, so that an error decision near dlev does not kick the data slicer's input.
Xsume inp inn d1 d1b tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero sgain0 sgain1 sume_p sume_n isume vdd vss summer
Xerre inp inn d1 d1b tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero sgain0 sgain1 erre_p erre_n isume vdd vss summer
Xsumo inp inn d0 d0b tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero sgain0 sgain1 sumo_p sumo_n isumo vdd vss summer
Xerro inp inn d0 d0b tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero sgain0 sgain1 erro_p erro_n isumo vdd vss summer

* even slicers on cke
Xd0 sume_p sume_n d0thr0 d0thr1 d0thr2 d0thr3 d0thr4 d0thr5 d0thr6 d0thr7 cke d0 d0b vdd vss slicer
Xe0 erre_p erre_n e0thr0 e0thr1 e0thr2 e0thr3 e0thr4 e0thr5 e0thr6 e0thr7 cke e0 e0b vdd vss slicer

* odd slicers on cko
Xd1 sumo_p sumo_n d1thr0 d1thr1 d1thr2 d1thr3 d1thr4 d1thr5 d1thr6 d1thr7 cko d1 d1b vdd vss slicer
Xe1 erro_p erro_n e1thr0 e1thr1 e1thr2 e1thr3 e1thr4 e1thr5 e1thr6 e1thr7 cko e1 e1b vdd vss slicer
.ends dfe
