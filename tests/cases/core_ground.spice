* vetal_core, extracted by Magic
* cut down to the elements that close the ground returns, with a few of their neighbours
.subckt vetal_core rfin rfout xin b1 e1 c1 c2 c3 vdd vss iref mode
X0 ref2 iref vdd vdd sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.25u pre_layout=0
X29 xswitch_d xswitch_g xswitch_s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X41 ref3 vss cap_cmim l=36.46u w=36.46u
X44 ref1 vss vss rppd l=2.715u w=0.5u b=0
X56 xswitch_s vss vss rppd l=1.8u w=4u b=0
X68 xswitch_s xswitch_d vss rppd l=38.19u w=0.5u b=0
X110 ref1 vss cap_cmim l=36.46u w=36.46u
X129 xswitch_g vss cap_cmim l=25.77u w=25.77u
X134 ref2 vss cap_cmim l=36.46u w=36.46u
X139 rfout vss vss rppd l=0.89u w=2u b=0
X13 vss xbias_sinkgate xbias_sink vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X99 vss xbias_e1 vss rppd l=0.88u w=20u b=0
X137 b2 ref2 vss rppd l=2.62u w=0.5u b=0
Xstage1_xq c1 b1 e1 vss npn13g2 nx=8
Xbias_xq1 ref1 xbias_b1 xbias_e1 vss npn13g2 nx=1
Xbias_xq2 ref2 xbias_b2 vss vss npn13g2 nx=1
Xbias_xq3 ref3 xbias_b3 vss vss npn13g2 nx=1
Xstage3_xq c3 b3 vss vss npn13g2 nx=3
Xstage2_xq c2 b2 vss vss npn13g2 nx=2
Cw2 b1 e1 2.53311e-15
Cw6 b1 vss 5.1512e-15
.ends vetal_core
