* run at ff, 1.08 V, 0 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.option seed=1 method=gear klu
.temp 0.0
.param vdd=1.08
.include cells.spice
.end
