* flat core with two transistors in parallel on c2, whose collector currents add up
.subckt vetal_core rfin rfout xin b1 e1 c1 c2 c3 vdd vss iref mode
Xstage1_xq c1 b1 e1 vss npn13g2 nx=8
X17 c2 b2 vss vss npn13g2 nx=2
X18 c2 b2 vss vss npn13g2 nx=1
Xstage3_xq c3 b3 vss vss npn13g2 nx=3
.ends
