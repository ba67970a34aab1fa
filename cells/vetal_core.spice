* amplifier core: three stages, bias, low-gain shunts and coupling capacitors, coils off-core
.include vetal_stage1.spice
.include vetal_stage.spice
.include vetal_bias.spice
.include vetal_switch.spice

.subckt vetal_core rfin rfout xin b1 e1 c1 c2 c3 vdd vss vss_stage2 vss_stage3 vss_shunt1
+ vss_shunt3 vss_output iref mode
xbias iref mode ref1 ref2 ref3 vdd vss vss_stage2 vss_stage3 vetal_bias nref1=20

* input dc block, 62 fF, part of the series resonance with Lb
xcin rfin xin cap_cmim w=6.451u l=6.451u
xstage1 c1 b1 e1 ref1 vss vetal_stage1

* low-gain shunt at c1, ahead of Q2: 95.5 fF, 17.4 um and 109 ohm take about 3 dB off the drive
* at b2 in low gain, the most that holds the change of input reflection between the modes near
* 0.25; cs and the switch width from the low-gain search
xswitch1 c1 mode vss_shunt1 vss vetal_switch cs=7.98u wsw=17.4u ngsw=2 lsh=1.683u

* interstage coupling: 153 fF passes c1 to b2
xc12 c1 b2 cap_cmim w=10.11u l=10.11u
xstage2 c2 b2 ref2 vss_stage2 vss vetal_stage2
* 84 fF, a tap on the c2 tank into Q3's input, large enough for the gain ahead of Q3 that holds
* Q2's and Q3's share of the noise down at ss_hot
xc23 c2 b3 cap_cmim w=7.486u l=7.486u
xstage3 c3 b3 ref3 vss_stage3 vss vetal_stage3

* series arm of the output L-section, 23 fF
xcout c3 rfout cap_cmim w=3.888u l=3.888u
* low-gain shunt at c3: 81.4 fF, 20 um and 193 ohm take a small share of the step, because a step
* taken after Q3 lowers its clip power as much as its gain and buys no input P1dB
xswitch c3 mode vss_shunt3 vss vetal_switch cs=7.37u wsw=20u ngsw=4 lsh=2.965u

* 151 ohm output damping: holds S22 off the unit circle out of band, which keeps mu above 1.5
xrout rfout vss_output vss rppd w=2u l=0.8911u

.ends vetal_core
