.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4 rshunt=1e13 chgtol=1e-15
.param vdd=1.2 vddd=1.2
