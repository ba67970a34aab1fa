* low-gain shunt: loads a tuned node through Cs, Msw and Rsh when mode is high
.subckt vetal_switch c mode gnd vss cs=7.37u wsw=20u ngsw=4 lsh=2.965u
* dc block, a square of side cs
xcs c d cap_cmim w={cs} l={cs}
* ngsw fingers, an even count so that the drains lie inside; a wider switch puts more gate and
* source capacitance across rsh
xmsw d g s vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw} ad={0.19u*wsw} as={0.19u*wsw+0.3u*wsw/ngsw}
+ pd={wsw+0.38u*ngsw} ps={wsw+2*wsw/ngsw+0.38u*ngsw+0.6u}
* rsh returns on its own ground pin
xrsh s gnd vss rppd w=4u l={lsh}
* 20 kohm, far above the branch: holds the drain at dc ground while the switch is off
xrds d vss vss rppd w=0.5u l=38.19u
* gate held at ac ground by 10 kohm and 1 pF, so the off drain capacitance is a lossless shunt
xrg mode g vss rppd w=0.5u l=18.96u
xcg g vss cap_cmim w=35.1u l=18.92u
.ends vetal_switch
