* slow corner
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerDIO.lib dio_ss
.temp 100
.param vdd=1.14
