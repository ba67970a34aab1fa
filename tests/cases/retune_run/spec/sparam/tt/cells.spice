* The cells of bench sparam
* vetal_core, extracted by Magic
.subckt vetal_core rfin rfout xin b1 e1 c1 c2 c3 vdd vss iref mode
.ends
