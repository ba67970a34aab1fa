* whole amplifier: core with its six lumped coils
.include vetal_coil.spice

.subckt vetal_lna rfin rfout vdd vss iref mode
* coil values written by scripts/retune.py (make retune) from the cells of commit 36af66a,
* evaluation 0395 of the run recorded in doc/retune.json
xcore rfin rfout xin b1 e1 c1 c2 c3 vdd vss vss vss vss vss vss iref mode vetal_core

* input match: Lb with Cin and Q1's input, Le for the real part
xlb xin b1 vetal_coil l=55.4p
xle e1 vss vetal_coil l=83.9p

* tuned loads
xlc1 c1 vdd vetal_coil l=193.5p
xlc2 c2 vdd vetal_coil l=60.77p
xlc3 c3 vdd vetal_coil l=100.4p

* shunt arm of the output L-section
xlout rfout vss vetal_coil l=1077p
.ends vetal_lna
