* core in the form of a joined extracted netlist, for the substitution runs
.subckt vetal_core rfin rfout xin b1 e1 c1 c2 c3 vdd vss iref mode
X0 ref2 iref vdd vdd sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.25u m=56
X1 ref3 iref vdd vdd sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.25u m=56
X23 vdd iref ref2 vdd sg13_lv_pmos ad=10.2p pd=60.68u as=5.7p ps=30.38u w=30u l=0.25u m=2
X28 xswitch_d xswitch_g xswitch_s vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u m=2
X34 xswitch_s xswitch_g xswitch_d vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u m=2
X52 xswitch_s vss vss rppd l=0.865u w=4u b=0
Xbias_xq2 ref2 xbias_b2 vss vss npn13g2 nx=1
.ends vetal_core
