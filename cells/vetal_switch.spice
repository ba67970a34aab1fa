* low-gain switch: shunts c3 through Cs, Msw and Rsh when mode is high
.subckt vetal_switch c3 mode vss
* 300 fF dc block, 9 ohm at 60 GHz
xcs c3 d cap_cmim w=14.09u l=14.09u
* 31 ohm on at 1.2 V, a minority of the branch; wider switches put their source capacitance across Rsh
xmsw d g s vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* 134 ohm: with the on-resistance and the low-gain cut of Q2's bias, the branch that sets the
* 8 dB step against the extracted c3
xrsh s vss vss rppd w=4u l=1.8u
* 20 kohm, far above the branch: holds the drain at dc ground while the switch is off
xrds d s vss rppd w=0.5u l=38.19u
* gate held at ac ground by 10 kohm and 1 pF, so the off drain capacitance is a lossless shunt that Lc3 absorbs
xrg mode g vss rppd w=0.5u l=18.96u
xcg g vss cap_cmim w=25.77u l=25.77u
.ends vetal_switch
