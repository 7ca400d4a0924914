.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.option method=gear reltol=1e-4 rshunt=1e13 chgtol=1e-15
.param vdd=1.08 vddd=1.08
.temp 0
