* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.option seed=1
.temp 27
.param vdd=1.2
.param iref=0.0001
.include cells.spice
vetal s-parameters and kick response, both modes
.end
