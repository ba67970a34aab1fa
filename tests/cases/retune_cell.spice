* whole amplifier: core with its six lumped coils
.include vetal_coil.spice

.subckt vetal_lna rfin rfout vdd vss iref mode
* coil values tuned on the whole amplifier, with the core extracted, against S11, gain, step,
* mu and noise at the four corners and five crossings
xcore rfin rfout xin b1 e1 c1 c2 c3 vdd vss iref mode vetal_core

* input match: Lb with Cin and Q1's input, Le for the real part
xlb xin b1 vetal_coil l=57.33p
xle e1 vss vetal_coil l=75.62p

* tuned loads
xlc1 c1 vdd vetal_coil l=187.3p
xlc2 c2 vdd vetal_coil l=60.7p
xlc3 c3 vdd vetal_coil l=99.79p

* shunt arm of the output L-section
xlout rfout vss vetal_coil l=1288p
.ends vetal_lna
