.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.option method=gear reltol=1e-4 rshunt=1e13 chgtol=1e-15
.param vdd=1.08 vddd=1.08
.temp 85
