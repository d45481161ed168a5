* ss at 1.14 V and 0 C
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerDIO.lib dio_ss
.temp 0
.param vdd=1.14
