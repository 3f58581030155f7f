* run at tt, 1.2 V, 25 C
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=13 method=gear klu
.temp 25
.param vdd=1.2
.include cells.spice
.end
