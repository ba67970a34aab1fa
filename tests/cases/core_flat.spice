* flat core in the form of an extracted netlist, stage transistors named as extraction leaves them
.subckt vetal_core rfin rfout xin b1 e1 c1 c2 c3 vdd vss iref mode
X0 ref1 iref vdd vdd sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.25u
Xbias_xq1 ref1 xbias_b1 xbias_e1 vss npn13g2 nx=1
Xstage3_xq c3 b3 vss vss npn13g2 nx=3
Xstage1_xq c1 b1 e1 vss npn13g2 nx=8
X17 c2 b2 vss vss npn13g2 nx=2
C0 c1 vss 1f
.ends
