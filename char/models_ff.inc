.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.option method=gear reltol=1e-4 rshunt=1e13 chgtol=1e-15
.param vdd=1.32 vddd=1.32
.temp 85
