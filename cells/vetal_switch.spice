* low-gain shunt: loads a tuned node through Cs, Msw and Rsh when mode is high
.subckt vetal_switch c mode gnd vss cs=14.09u wsw=20u lsh=1.8u
* dc block, a square of side cs; 300 fF at c3 is 9 ohm at 60 GHz
xcs c d cap_cmim w={cs} l={cs}
* 5 um fingers; at c3, 20 um is 31 ohm on at 1.2 V, a minority of the branch, and wider switches
* put their source capacitance across Rsh
xmsw d g s vss sg13_lv_nmos w={wsw} l=0.13u ng={wsw/5u} ad={0.19u*wsw} as={0.265u*wsw}
+ pd={1.076*wsw} ps={1.606*wsw}
* rsh returns on its own ground; at c3, 134 ohm: with the on-resistance and the low-gain cut of
* Q2's bias, the branch that sets the 8 dB step against the extracted c3
xrsh s gnd vss rppd w=4u l={lsh}
* 20 kohm, far above the branch: holds the drain at dc ground while the switch is off
xrds d vss vss rppd w=0.5u l=38.19u
* gate held at ac ground by 10 kohm and 1 pF, so the off drain capacitance is a lossless shunt
xrg mode g vss rppd w=0.5u l=18.96u
xcg g vss cap_cmim w=35.1u l=18.92u
.ends vetal_switch
