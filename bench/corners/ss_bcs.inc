* ss transistors, rsil and cap_cmim at bcs
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerDIO.lib dio_ss
.temp 100
.param vdd=1.14
