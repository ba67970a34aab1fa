* whole amplifier: core with its six lumped coils
.include vetal_coil.spice

.subckt vetal_lna rfin rfout vdd vss iref mode
* coil values tuned on the whole amplifier against S11, gain, step, mu and noise at the four corners
xcore rfin rfout xin b1 e1 c1 c2 c3 vdd vss iref mode vetal_core

* input match: Lb with Cin and Q1's input, Le for the real part
xlb xin b1 vetal_coil l=70.7p
xle e1 vss vetal_coil l=66.47p

* tuned loads
xlc1 c1 vdd vetal_coil l=169.0p
xlc2 c2 vdd vetal_coil l=61.35p
xlc3 c3 vdd vetal_coil l=123.4p

* shunt arm of the output L-section
xlout rfout vss vetal_coil l=704.7p
.ends vetal_lna
