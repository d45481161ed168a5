* ff transistors, rsil and cap_cmim at wcs
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerDIO.lib dio_ff
.temp 0
.param vdd=1.26
