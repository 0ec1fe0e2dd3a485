* tt temp=110.0 sample 1
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=1 method=gear reltol=1e-3 chgtol=1e-13
.temp 110.0
.param vdd=1.2
