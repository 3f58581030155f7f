* run at sf, 1.08 V, 75 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_sf
.option seed=1 method=gear klu
.temp 75.0
.param vdd=1.08
.include cells.spice
.end
