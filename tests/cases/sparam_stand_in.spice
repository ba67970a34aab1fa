* stand-in for vetal_lna: three tuned transconductance stages on the project's coils, each
* collector drawing a set dc current, and an input that the mode pin loads
.include vetal_coil.spice

.subckt vetal_lna rfin rfout vdd vss iref mode
xcore rfin rfout b1 c1 c2 c3 vdd vss mode stand_in_core
xlc1 c1 vdd vetal_coil l=190p
xlc2 c2 vdd vetal_coil l=60p
xlc3 c3 vdd vetal_coil l=100p
riref iref vdd 1k
.ends vetal_lna

.subckt stand_in_core rfin rfout b1 c1 c2 c3 vdd vss mode
* 50 ohm input in high gain, 50 ohm beside 4.8 mS with the mode pin at 1.2 V
rin rfin vss 50
bmode rfin vss i=0.004*v(mode)*v(rfin)
rfeed rfin b1 1m

* collector currents of 3, 2 and 4.5 mA, blocked from the damping
iq1 c1 vss dc 3m
iq2 c2 vss dc 2m
iq3 c3 vss dc 4.5m

g1 c1 vss b1 vss 20m
rdamp1 c1 d1 300
cdamp1 d1 vss 10p
ctank1 c1 vss 30f

c12 c1 b2 10p
rb2 b2 vss 100
g2 c2 vss b2 vss 20m
rdamp2 c2 d2 200
cdamp2 d2 vss 10p
ctank2 c2 vss 100f

c23 c2 b3 10p
rb3 b3 vss 100
g3 c3 vss b3 vss 20m
rdamp3 c3 d3 200
cdamp3 d3 vss 10p
ctank3 c3 vss 60f

cout c3 rfout 10p
rout rfout vss 100
.ends stand_in_core
