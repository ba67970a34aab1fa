* a small stand-in for the extracted core of eb62595, with one line of each kind that the
* low-gain what-if edits
.subckt vetal_core rfin rfout xin b1 e1 c1 c2 c3 vdd vss iref mode
X1 ref1 iref vdd vdd sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.25u
X2 vdd iref ref1 vdd sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.25u
X3 ref1 iref vdd vdd sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.25u
X4 ref1 vss vss rppd l=2.715u w=0.5u b=0
X5 xswitch_s vss vss rppd l=1.8u w=4u b=0
X6 c3 xswitch_d cap_cmim l=14.09u w=14.09u
X7 c2 b3 cap_cmim l=6.835u w=6.835u
X8 xbias_sink xbias_sinkgate vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u
X9 c1 b2 cap_cmim l=10.11u w=10.11u
.ends vetal_core
