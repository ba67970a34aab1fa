* whole amplifier: core with its six lumped coils and a lumped ground return for each vss pin
.include vetal_coil.spice
.include vetal_return.spice

.subckt vetal_lna rfin rfout vdd vss iref mode
* coil values written by scripts/retune.py (make retune) from the cells of commit 05ad49d,
* evaluation 0148 of the run recorded in doc/retune.json
xcore rfin rfout xin b1 e1 c1 c2 c3 vdd vss_core vss_stage2 vss_stage3 vss_shunt1 vss_shunt3 vss_output iref mode vetal_core

* input match: Lb with Cin and Q1's input, Le for the real part
xlb xin b1 vetal_coil l=73.34p
xle e1 vss vetal_coil l=46.65p

* tuned loads
xlc1 c1 vdd vetal_coil l=123.8p
xlc2 c2 vdd vetal_coil l=104.4p
xlc3 c3 vdd vetal_coil l=196.4p

* shunt arm of the output L-section
xlout rfout vss vetal_coil l=991.8p

* ground returns of the core's vss pins, written by scripts/ground.py (make returns)
* from the layout of commit f3f449c
xreturn_core vss_core vss vetal_return l=1.45p r=0.151
xreturn_stage2 vss_stage2 vss vetal_return l=9.19p r=1.43
xreturn_stage3 vss_stage3 vss vetal_return l=10.2p r=1.53
xreturn_shunt1 vss_shunt1 vss vetal_return l=8.23p r=2.19
xreturn_shunt3 vss_shunt3 vss vetal_return l=8.34p r=2.19
xreturn_output vss_output vss vetal_return l=9.67p r=3.63
.ends vetal_lna
