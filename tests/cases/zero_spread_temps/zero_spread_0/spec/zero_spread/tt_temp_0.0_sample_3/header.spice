* tt temp=0.0 sample 3
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=3 method=gear reltol=1e-3 chgtol=1e-13
.temp 0.0
.param vdd=1.2
